..
   ----------------------------------------------------------------------------
   noise_budget.rst -- worked noise budget and baseband output noise
   ----------------------------------------------------------------------------

========================
asaph-sense noise budget
========================

1 Noise at the carrier
======================

1.1 Referral to the input
-------------------------

The input-referred noise is the differential output noise density at 1 MHz
on OUTP - OUTN times Cfb / Vc, at the operating point that follows a reset
(reset open, PM high). Each noise source is therefore worked as a charge
density at an input node, in C/rtHz, and divided by Vc to give zF/rtHz. Both
halves of the amplifier add in power. The loop gain at 1 MHz is about 60
by hand (k * gm1 / (omega * Cc) times Cfb / Ctot,A, as below), and it lies
near -90 degrees, so the closed-loop error is below 0.1 % and is left out.

The pair cancels any current that reaches a fold node (DP, DN) at once, so a
fold-node current i moves the input by i / gm1 and moves charge through the
whole input node capacitance Ctot. The fold nodes stay still for these
sources, and the pair's gate-drain capacitance and the neutralisation
capacitor count once. A current at a first-stage output (FP, FN) must first
pass the cascode, which takes the share k of a fold-node current. The fold
nodes then swing by the fold gain A against the inputs, which lowers the
input capacitance to Ctot,A, because the neutralisation capacitor (38 fF)
outweighs the pair's gate-drain capacitance (22 fF). A current at an output
node reaches the input through the second stage, which the Miller capacitor
makes a diode of gm2 at 1 MHz. Nodes shared by both halves (VOCM, VCL, the
bias nets, CMO) reach the differential output only through differences
between the halves, in wiring capacitance to SP and SN or in
transconductance.

The equations below are those of the budget bench. S is a device's drain
current noise at 1 MHz, the white density plus the flicker density at 1 Hz
over f, since the kit's flicker exponent is 1. PSP reports the induced gate
noise at 1 kHz (sig) with its correlation to the drain noise (cigid), and
the gate tunnelling shot noise (sigs, sigd).

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Contributor
     - Charge density at one input
     - Operating point used
   * - input pair
     - per finger, (Ctot / gm1)^2 * (sid * (1 - c^2) + sfl / f) +
       (c * sqrt(sid) * Ctot / gm1 + sqrt(sig) / (2 pi 1 kHz))^2, summed
     - gm, sid, sfl, sig, cigid
   * - pair gate current
     - sqrt(sigs + sigd) / omega
     - sigs, sigd
   * - fold sinks, CMFB sinks
     - sqrt(S) * Ctot / gm1
     - gm, sid, sfl
   * - cascodes
     - sqrt(S) / gm1 * abs(Ctot,A / k - Ctot)
     - gm, gmb, gds
   * - PMOS loads
     - sqrt(S) * Ctot,A / (k * gm1)
     - sid, sfl
   * - second stage
     - sqrt(S) * omega * Cc / (k * gm1 * gm2) * Ctot,A
     - gm of MP7, S of MP7 and MN7
   * - reset, clamp
     - sqrt(S) / omega at the input, the output-side reset switch as the
       second stage
     - sid, sfl, cds
   * - demodulator switches
     - the closed switch's noise through Ron / abs(Ron + R + 1 / (j omega 2 C)),
       then as the second stage
     - gds, sid
   * - resistors
     - Rz: 4kT / Rz through Cc into FP, as a load; low-pass R through its
       branch, as the second stage
     - R from the operating point
   * - test-plate drivers
     - sqrt(S) / gds of the inverter holding the plate, times Ctest
     - gds, sid, sfl
   * - references
     - VOCM and VCL noise (R, its capacitor and the PMOS source) times the
       difference of their capacitance to SP and to SN
     - R, C, S, gds
   * - bias, CMFB
     - bias-net noise (source current over the diode's gm) times the
       difference of the two halves' gm over gm1, times Ctot, plus wiring
       differences
     - gm, S

1.2 Worked budget at tt
-----------------------

The operating point at tt is listed below for one half of the amplifier,
summed over the fingers of the extracted layout. The two halves read the same
to four digits.

.. list-table::
   :header-rows: 1
   :widths: 24 10 12 12 12 14 16

   * - Devices
     - Fingers
     - Id (uA)
     - gm (mS)
     - gds (uS)
     - White (A^2/Hz)
     - Flicker at 1 MHz (A^2/Hz)
   * - input pair (MP1)
     - 16
     - 76.0
     - 1.382
     - 37.3
     - 2.90e-23
     - 8.64e-23
   * - fold sink (MN1)
     - 6
     - 50.1
     - 0.534
     - 19.2
     - 6.74e-24
     - 1.70e-24
   * - CMFB sink (MN3)
     - 4
     - 42.5
     - 0.420
     - 18.9
     - 5.37e-24
     - 5.51e-24
   * - cascode (MN5)
     - 4
     - 16.6
     - 0.385
     - 19.5
     - 4.38e-24
     - 1.85e-24
   * - PMOS load (MP3)
     - 3
     - 16.6
     - 0.089
     - 0.96
     - 2.24e-24
     - 7.04e-25
   * - second stage (MP7)
     - 5
     - 84.4
     - 0.985
     - 21.0
     - 2.25e-23
     - 1.41e-22
   * - output sink (MN7)
     - 16
     - 84.4
     - 0.917
     - 31.4
     - 1.16e-23
     - 2.79e-24

The input node of SP holds the capacitances below. The neutralisation
capacitor, the pair's gate-drain part and the wiring to DP and DN are those
that the fold gain scales.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Capacitance at SP
     - fF
   * - feedback capacitor Cfb
     - 99.96
   * - stator C1 and its frame capacitance (bench sensor model)
     - 150.00
   * - cancellation capacitor
     - 49.99
   * - test capacitor
     - 4.98
   * - wiring outside the amplifier (estimate)
     - 3.00
   * - extracted wiring (3.53 fF to SN counted twice)
     - 15.35
   * - input pair, gate to source and bulk with overlaps
     - 53.03
   * - input pair, gate to drain with overlap
     - 21.96
   * - neutralisation capacitor to DN
     - 38.30
   * - reset and clamp switches, junction and overlap
     - 1.25
   * - Ctot, fold nodes still
     - 437.8
   * - Ctot,A, fold gain A = 2.65
     - 396.6

The fold node sees the cascode's gm + gmb + gds of 0.446 mS and 0.075 mS of
drain conductance from the pair and both sinks, so the cascode takes
k = 0.855 of a fold-node current and A = gm1 / 0.521 mS = 2.65. With
Vc = 0.5998 V and Cfb = 99.96 fF, the contributors are worked as follows.
The budget takes the mean of the two inputs, 438.0 fF for Ctot and 396.2 fF
for Ctot,A, since SN's wiring differs from SP's by 0.5 fF.
The last column is the same group read from the .noise plot, as a
cross-check only.

.. list-table::
   :header-rows: 1
   :widths: 18 46 12 12

   * - Contributor
     - Working at tt
     - Budget (zF/rtHz)
     - .noise (zF/rtHz)
   * - input pair
     - 10.7 pA/rtHz over 1.382 mS is 7.77 nV/rtHz, times 438.0 fF is
       3.40e-21 C/rtHz per side. Correlated gate noise (c = 0.50) adds 0.4 %
       in power.
     - 8.055
     - 7.997
   * - pair gate current
     - 15 pA of tunnelling current, 2.25 fA/rtHz over omega per side
     - 0.845
     - 0.844
   * - CMFB sinks
     - 3.30 pA/rtHz times 438.0 fF over 1.382 mS
     - 2.467
     - 2.466
   * - fold sinks
     - 2.91 pA/rtHz times 438.0 fF over 1.382 mS
     - 2.172
     - 2.171
   * - PMOS loads
     - 1.71 pA/rtHz times 396.2 fF over 0.855 * 1.382 mS
     - 1.355
     - 1.354
   * - cascodes
     - 2.50 pA/rtHz over 1.382 mS times abs(396.2 / 0.855 - 438.0) fF
     - 0.107
     - 0.107
   * - test-plate drivers
     - 2.65 pA/rtHz over 0.41 mS is 6.4 nV/rtHz on each 4.98 fF plate
     - 0.075
     - 0.075
   * - references
     - 84.8 nV/rtHz on VOCM at 1 MHz times 0.47 fF of wiring difference
     - 0.066
     - 0.061
   * - second stage
     - 13.3 pA/rtHz times omega * 797 fF over 1.182 mS * 0.985 mS, times
       396.2 fF
     - 0.054
     - 0.063
   * - resistors
     - Rz = 2254 Ohm in series with Cc = 797 fF, low-pass 12.5 kOhm
     - 0.025
     - 0.025
   * - clamp, reset
     - switches off, below 0.2 pS, current noise below 1.1e-17 A/rtHz
     - 0.004, 0.004
     - 0.017, 0.029
   * - bias, CMFB, demodulator switches
     - shared nodes and the closed demodulator switch (Ron = 138 Ohm)
     - 0.003, 0.0003, 0.0005
     - 0.054, 0.008, 0.0006
   * - root sum of squares
     - budget against the noise bench's in_zf
     - 8.846
     - 8.793

The budget reads 0.61 % above the .noise estimate at tt. The input pair
carries 83 % of the budget's power, the two sinks 14 % and the loads 2.3 %.
The groups that reach the output only through common-mode paths (bias, CMFB,
clamp and reset) are below the .noise plot's figures, because the budget
counts only the asymmetries it can see at the operating point, and none of
them exceeds 0.11 zF/rtHz.

1.3 Every corner
----------------

The budget of every contributor at every corner is listed below, with the
noise bench's estimate and the difference that the noise_budget row holds to
10 %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Contributor (zF/rtHz)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input pair
     - 8.055
     - 8.389
     - 10.792
     - 7.807
   * - pair gate current
     - 0.845
     - 0.539
     - 0.584
     - 1.471
   * - CMFB sinks
     - 2.467
     - 2.512
     - 3.175
     - 2.383
   * - fold sinks
     - 2.172
     - 2.332
     - 2.890
     - 2.077
   * - PMOS loads
     - 1.355
     - 1.355
     - 1.782
     - 1.425
   * - cascodes
     - 0.107
     - 0.051
     - 0.072
     - 0.193
   * - test-plate drivers
     - 0.075
     - 0.096
     - 0.122
     - 0.067
   * - references
     - 0.066
     - 0.071
     - 0.078
     - 0.061
   * - second stage
     - 0.054
     - 0.060
     - 0.091
     - 0.050
   * - resistors
     - 0.025
     - 0.028
     - 0.042
     - 0.023
   * - clamp
     - 0.004
     - 0.0001
     - 0.012
     - 0.098
   * - reset
     - 0.004
     - 0.00004
     - 0.006
     - 0.076
   * - bias
     - 0.0035
     - 0.0035
     - 0.0045
     - 0.0035
   * - demodulator switches
     - 0.0005
     - 0.0006
     - 0.0012
     - 0.0005
   * - CMFB
     - 0.0003
     - 0.0003
     - 0.0004
     - 0.0003
   * - budget_zf
     - 8.846
     - 9.180
     - 11.766
     - 8.671
   * - noise_zf (.noise, as the noise bench)
     - 8.793
     - 9.129
     - 11.701
     - 8.609
   * - error_pct
     - 0.61
     - 0.56
     - 0.56
     - 0.73

The operating-point figures behind the table are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Vc (V)
     - 0.600
     - 0.540
     - 0.540
     - 0.660
   * - Cfb (fF)
     - 99.96
     - 109.80
     - 109.85
     - 90.11
   * - Ctot (fF)
     - 438.0
     - 455.6
     - 453.8
     - 420.5
   * - Ctot,A (fF)
     - 396.2
     - 402.4
     - 396.8
     - 390.7
   * - gm1 per side (mS)
     - 1.382
     - 1.428
     - 1.155
     - 1.296
   * - fold gain A
     - 2.65
     - 2.64
     - 2.82
     - 2.63
   * - cascode share k
     - 0.855
     - 0.861
     - 0.849
     - 0.839

2 Noise at baseband
===================

The low-pass resistors of the demodulator add their thermal noise after the
demodulator, at baseband, where the 1 MHz figure cannot see it. Two
resistors of R give sqrt(8kTR) across VOP - VON, and the demodulated output
is Vc * delta C / Cfb, so their share referred to the input is
sqrt(8kTR) * Cfb / Vc. R is measured at each corner on a second demodulator
cell in the bench, with 2 uA through XR1 alone. A .noise run at 10 kHz on
VOP - VON with the demodulator held in one phase (DEM and DEN high) gives
the demodulator cell's own share (both resistors, the closed switches and
their drivers) as baseband_nv. The total is the root sum of squares of
in_zf and that share, the noise that a user reading VOP - VON sees.

The baseband figures at every corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - R of one low-pass resistor (kOhm)
     - 12.50
     - 13.65
     - 13.90
     - 11.38
   * - sqrt(8kTR) (nV/rtHz)
     - 20.36
     - 19.54
     - 23.45
     - 21.22
   * - rc_zf, sqrt(8kTR) * Cfb / Vc (zF/rtHz)
     - 3.39
     - 3.97
     - 4.77
     - 2.90
   * - baseband_nv, demodulator cell at 10 kHz (nV/rtHz)
     - 20.44
     - 19.65
     - 23.61
     - 21.31
   * - baseband_zf (zF/rtHz)
     - 3.41
     - 4.00
     - 4.80
     - 2.91
   * - in_zf at 1 MHz (zF/rtHz)
     - 8.79
     - 9.13
     - 11.70
     - 8.61
   * - total_zf at VOP - VON (zF/rtHz)
     - 9.43
     - 9.97
     - 12.65
     - 9.09

The .noise share exceeds sqrt(8kTR) by 0.4 to 0.7 %, the on-resistance of
the closed switches. Note that the whole output density of that run
(static_nv, 271 to 597 nV/rtHz) is not a figure of the front end in
operation. With the switches static, the amplifier's own noise at 10 kHz,
mostly the pair's flicker noise, passes straight to VOP - VON, while in
operation the demodulator moves it to 1 MHz and the low-pass removes it.

3 Runs
======

Every figure above comes from the budget bench, run with
``signoff sim signoff/asaph_sense.toml budget --corner tt,slow_cold -j 2``
and then with ``--corner slow_hot,fast_hot``, on commit 9f0f81b. The
amplifier core is its extracted layout, and every other cell is simulated
from its schematic netlist. The operating-point tables come from the device
lines of the same runs' logs. Noise is a .noise estimate at a fixed operating
point, since ngspice has no periodic noise analysis.

After that run each cancellation capacitor became two in series (design
notes 2.7), and the budget takes each plate as the series value of its two
capacitors. On commit 8af7c23 the budget bench reads Ctot = 438.4 fF at tt
(437.7 fF with the single plates) and stays within 0.6 % of .noise at every
sign-off corner. The tables above were not worked again.
