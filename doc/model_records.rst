..
   ----------------------------------------------------------------------------
   model_records.rst -- model parameters, agreement, linearity and noise
   ----------------------------------------------------------------------------

=========================
asaph-sense model records
=========================

The real-number model of the front end (``model/``) holds one module for
each block, written as its equations, and runs event by event in Icarus:
every edge starts a closed-form exponential, so a record of a second takes
a few minutes. Every parameter is read at time zero from a plusarg, and a
missing or garbled one stops the run. The model bench of the sign-off
configuration measures the parameters in block decks at its own corner,
runs the model and the transistors on the demodulator bench's 5 fF step,
and prints their agreement. The parameters of section 2 and the transistor
column of section 3 come from ngspice on the cells, with the amplifier core
extracted and the other cells from their schematics. Every other figure is
a model figure.

1 Blocks
========

The blocks of the model and their equations are listed below.

=================  ================  ==================================================
Block              Module            Equation
=================  ================  ==================================================
driver             afe_driver        PM = VDD/2 +- Vc, pm_delay_ns after CAR
test capacitors    afe_testcap       charge Ctest * VDD onto SP (TDP) or SN (TDN)
sensor             afe_model         Q(SP) - Q(SN) = delta C * (PM - Vcm)
charge amplifier   afe_charge_amp    OUTP - OUTN moves towards T / (1 + T) * dQ / Cfb
                                     with time constant tau_ns from every change,
                                     dQ counted from the release of the reset
input common mode  afe_charge_amp    Vcm = VOCM + cm_ratio * (PM - PM at release)
offset             afe_charge_amp    an input delta C of offset_ff, moving with PM
noise              afe_charge_amp    one Gaussian draw per half period, white after
                                     demodulation at noise_zf * Vc / Cfb
demodulator        afe_demod         straight while DEM is high, crossed while low,
                                     open while DEN is low; the closed pair opens
                                     dem_off_ns and the next closes dem_on_ns after
                                     the edge, into an RC low-pass of rc_us
=================  ================  ==================================================

Reset (RST) and clamp (CLP) return the amplifier's inputs and outputs to
VOCM. The ports carry the value at the last event, and the testbenches read
the filter's exact value and integral through ``afe_demod``'s functions
``difference_at`` and ``area_at``.

2 Parameters
============

The parameters come from three block decks. ``benches/model_cells.sp``
holds the driver with the bench sensor, the test capacitor, the feedback
cell and the demodulator, each with its terminals held by sources.
``benches/model_amp.sp`` runs the front end from a reset through one PM
fall with the demodulator running, at 0 and 5 fF. ``benches/model_loop.sp``
breaks the differential loop at the amplifier outputs with Tian's probes
and reads the output noise at 1 MHz, as the noise bench does. The table
below gives the parameters at each corner.

============  ==========  ==========  ==========  ==========  =========  ======================================
Parameter     tt          slow_cold   slow_hot    fast_hot    Unit       Measured as
============  ==========  ==========  ==========  ==========  =========  ======================================
vdd_v         1.2         1.08        1.08        1.32        V          supply at the cells
vc_v          0.6         0.54        0.54        0.65999     V          half the PM swing between plateaus
pm_delay_ns   0.631       0.9275      0.912       0.455       ns         CAR to PM, at half swing
ctest_ff      4.967       5.4471      5.4421      4.4927      fF         charge into SP per VDD on TDP
cfb_ff        99.962      109.83      109.84      90.081      fF         charge step on the feedback cell
tau_ns        3.635       3.789       4.213       3.648       ns         63.2 % to 86.5 % of the step
loop_gain_db  68.114      72.721      70.048      61.746      dB         loop gain where its phase is zero
offset_ff     -0.0038551  -0.012942   -0.01293    0.0062457   fF         step at 0 fF, referred to the input
noise_zf      8.8798      9.183       11.776      8.7259      zF/rtHz    output noise at 1 MHz * Cfb / Vc
vocm_v        0.33067     0.3294      0.34254     0.32308     V          VOCM of the bias cell
cm_ratio      -0.0054302  -0.018503   -0.018489   0.0086917              input common-mode step per PM step
rc_us         1.0126      1.2243      1.2484      0.82927     us         63.2 % to 86.5 % of an input step
dem_on_ns     1.2915      1.7795      1.963       1.063       ns         DEM to the next switch gate
dem_off_ns    0.398       0.6195      0.5905      0.285       ns         DEM to the closed switch gate
============  ==========  ==========  ==========  ==========  =========  ======================================

The cancellation capacitors are cap_cmim and follow the capacitor corner,
while the bench sensor's stators are fixed, and they are sized 5 % above a
stator. cm_ratio is therefore -0.005 at tt and changes sign between the
worst-speed and best-speed corners (-0.019 and +0.009), which moves the
step by up to 1.9 % one way and 0.9 % the other.

3 Agreement with the transistors
================================

The model and the transistors take the demodulator bench's control timing
(frames of 24 cycles, PM parked at mid-supply through the hold, the
carrier and the demodulator from 3 us), and each step is the output
averaged over the whole frame from 9 to 33 us, the second hold and reset
included, at 5 fF less that at 0 fF. The transistor figure comes from ``benches/demod.sp`` run through the
corner's header and netlist. The table below holds the step at each corner.

=========  ==============  ===================  =========
Corner     Model (mV)      Transistors (mV)     Agreement
=========  ==============  ===================  =========
tt         29.807          29.869               0.208 %
slow_cold  24.730          24.814               0.341 %
slow_hot   24.698          24.753               0.223 %
fast_hot   35.855          35.885               0.084 %
=========  ==============  ===================  =========

The specification holds the agreement to 3 % at every corner. The
parameters of section 2 and the figures above come from the model bench in
the sign-off run of ``.ci/run`` on a clean clone of commit bf040f2
(``signoff run signoff/asaph_sense.toml``, four corners).

4 Linearity
===========

``make model-linearity`` runs the model alone on the demodulator bench's
timing at 21 values of delta C from -5 to +5 fF, with the tt parameters of
section 2, and writes ``build/model/linearity.dat`` (delta C in fF, output
in mV). The line is fitted by least squares, and full scale is the fitted
output at 5 fF. The figures of the run on commit 1a8a42b are listed below.

=========================  ============  =========
Figure                     Value         Unit
=========================  ============  =========
gain                       5.96135       mV/fF
gain against Vc / Cfb      99.318        %
offset                     -0.0327       mV
largest deviation          1.4e-7        % of full scale
=========================  ============  =========

The model is linear in delta C by its equations, so the deviation is
rounding. The gain is 0.7 % under Vc / Cfb: the settling of each half
period after the demodulator switch closes takes about 1.2 %, and the
inputs' common-mode step (cm_ratio of -0.005 at tt) gives back about
0.5 %.

5 Noise
=======

``make model-noise`` runs the model with the sequencer (frame of 24
cycles, 1 MHz clock) at delta C = 0 and seed 1, with the tt parameters of
section 2. It records VOP - VON as the mean over each 10 us, 65536 samples
(0.655 s), and estimates the spectrum by Welch's method with a Hann window
over segments of 16384 samples overlapping by half, which gives bins of
6.1 Hz from 6.1 Hz to 50 kHz. ``build/model/noise_spectrum.dat`` holds
frequency in Hz and the density of VOP - VON in V/rtHz. The figures of the
run on commit 1a8a42b are listed below, as the mean density from 10 Hz to
1 kHz.

=====================================  ==========  =========
Figure                                 Value       Unit
=====================================  ==========  =========
output density, VOP - VON              59.671      nV/rtHz
referred to the input through Vc/Cfb   9.941       zF/rtHz
noise_zf put into the model            8.880       zF/rtHz
=====================================  ==========  =========

The output noise is white at baseband. Referred through the ideal Vc / Cfb
it reads 12.0 % above the density put in. The demodulator is held open for
three of the 24 cycles of every frame (DEN low through the hold and the
reset), and the low-pass keeps its value meanwhile, so the output averages
the amplifier's noise over 21/24 of the time. That alone raises the
baseband density by sqrt(24/21), 6.9 %, and the gain of section 4 lowers it
by 0.7 %. The remaining 5.4 % was not traced. On commit a4f7039, with the
plates 1.9 fF smaller, the same record read 58.090 nV/rtHz, 9.4 % above
the density put in (gain 98.833 %, 3.6 % not traced), and on commit
07f72dd, before the carrier was parked through the hold, 59.822 nV/rtHz,
12.7 % above it, and 59.835 nV/rtHz with seed 2; the record with seed 2 was not run again. The model's parameters and the demodulator bench's
timing are those of the transistor benches, so the model predicts the same
rise for the circuit's baseband output, which no transistor bench has
measured over a record this long.
