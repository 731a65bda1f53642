..
   ----------------------------------------------------------------------------
   datasheet.rst -- asaph-sense front end datasheet
   ----------------------------------------------------------------------------

=====================
asaph-sense datasheet
=====================

1 Design
========

asaph-sense reads a monolithic capacitive MEMS accelerometer on the sensor's
own die by continuous-time voltage sensing with carrier modulation. It is
built on IHP SG13G2 with sg13_lv MOS, cap_cmim and rppd, and runs from one
supply of 1.08 to 1.32 V over -20 to 85 C.

A CMOS driver swings the proof mass (PM) rail to rail at the 1 MHz carrier
taken from CLK. The two stators feed a fully differential charge amplifier,
a two-stage Miller OTA with a PMOS input pair into a folded cascode, a PMOS
second stage, an rppd nulling resistor and a differential-difference-pair
CMFB, closed by 100 fF cap_cmim feedback capacitors (Cfb). The amplifier
output is a square wave at the carrier whose amplitude is Vc * dC / Cfb,
where dC = C1 - C2 and Vc is half the swing of PM. A switching demodulator
and an RC low-pass (12.5 kOhm a side and 40 pF across the outputs) return
it to baseband:

   VOP - VON = Vc * dC / Cfb

which is 30 mV for a 5 fF step at 1.2 V. A positive dC gives a positive
output.

An inverted copy of the carrier drives two cancellation plates onto the
amplifier inputs, so the stators' common-mode charge does not move the
inputs away from VOCM. Each plate is two capacitors in series, together
equal to one stator, which halves their mismatch, and their middle node is
returned to VCL with every clamp and reset. The amplifier inputs have no
DC path, so reset switches across Cfb return inputs and outputs to VOCM once
every frame of 24 carrier cycles. Through the demodulator's hold, where the
reset falls, the driver parks PM and the inverted carrier at VDD/2, so the
reset stores the inputs at the middle of the carrier's swing and the
demodulated step does not follow the clock's duty cycle. Two 5 fF test capacitors driven in phase
with PM give a full-scale self-test step with no shaker. A SystemVerilog
sequencer times the carrier hold, the reset, the input clamp, the
demodulator hold and the test pattern, and a supply-good detector holds it
in reset until the supply can run the amplifier.

The amplifier core (the ota cell) is drawn in Magic with a common-centroid
input pair, and every figure of this datasheet that comes from a transistor
bench uses its extracted layout. The other analog cells are simulated from
their xschem netlists with junction areas and estimated wire loads.

2 Pins
======

The front end and its sequencer have the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - input
     - carrier clock, 1 MHz
   * - RST_N
     - input
     - asynchronous reset of the sequencer, low active
   * - TEST
     - input
     - self-test request, synchronised inside the sequencer
   * - IBIAS
     - input
     - 10 uA reference current into the pin
   * - PM
     - output
     - carrier to the proof mass
   * - SP, SN
     - input
     - stator connections
   * - VOP, VON
     - output
     - demodulated and filtered differential output
   * - OUTP, OUTN
     - output
     - charge amplifier outputs, for test only

Inside the IP the sequencer drives the front end's CAR, RST, CLP, TDP, TDN,
DEM and DEN through kit buffers on VDD, and the supply-good detector drives
the sequencer's POR_N.

3 Operation
===========

3.1 Frame
---------

The sequencer counts frames of 24 carrier cycles (parameter FRAME of the
RTL). The table below gives what each cycle of a frame does. Every phase is
defined at PM.

.. list-table::
   :header-rows: 1

   * - Cycle
     - PM
     - Reset (RST)
     - Clamp (CLP)
     - Demodulator (DEN)
   * - 0
     - parked at VDD/2
     - open
     - on, SP and SN at VCL
     - held
   * - 1
     - parked at VDD/2
     - closes at the falling CLK edge, opens at the rising edge that ends
       the cycle
     - off
     - held
   * - 2
     - parked at VDD/2
     - open
     - off
     - held
   * - 3 to 23
     - follows CLK, VDD/2 +- Vc
     - open
     - off
     - running

While DEN is low the driver parks PM and the inverted carrier of the
cancellation plates at VDD/2, taken from a divider of two rppd resistors
decoupled by 1 pF to each rail. The reset therefore stores the inputs with
PM at the middle of its swing, the amplifier output is a square wave
symmetric about its reset level, and the demodulated step does not depend
on the clock's duty cycle (section 4). The sequencer holds CAR high in
cycles 0 and 1, and the hold is set and cleared by rising-edge registers,
so no reset edge falls on a carrier edge. The first PM edge after the park,
at the start of cycle 3, is half a carrier step. The reset is closed for
half a cycle, a duty of 1/48. The clamp ties the inputs to VCL, a copy of
VOCM that the amplifier cannot pull, before the reset closes, so the
amplifier never closes its unity-gain loop from an unknown state.

3.2 Reset and start-up
----------------------

While RST_N is low, or while the supply-good detector holds POR_N low, the
sequencer holds CAR high and DEN low, so PM is parked at VDD/2, the reset
is open, the clamp is on and the demodulator is held. Both resets are asserted asynchronously and released through the
same two flip-flops on CLK, so the first frame starts with cycle 0 on the
third rising CLK edge after the later release.

3.3 Self-test
-------------

While TEST is high (after two flip-flops of synchronisation), the test
plates take turns frame by frame, starting with the positive plate. An
enable changes only at the falling CLK edge of cycle 0, inside the hold and
before the reset, so each frame holds one test state throughout. An enabled
plate moves in phase with PM and is parked at VDD/2 with PM while DEN is
low, and a disabled plate rests at VSS. The output then alternates frame by
frame between +Vc * Ctest / Cfb and -Vc * Ctest / Cfb, 30 mV at 1.2 V. The
self-test stops at the first cycle 0 that begins more than two rising CLK
edges after TEST falls, within one frame and two cycles.

A tester reads the self-test step from the settled cycles of each
self-test frame. Through cycles 0 to 2 the demodulator's hold keeps the
previous frame's level, of the other sign, and from cycle 3 the low-pass
moves the output to the new level with its time constant RC, at most
1.25 us at the sign-off corners (section 5.4). After 7.6 RC, at most
9.5 us, the output is within 0.1 % of the step from that level, so the
cycles from 13 on are settled at 1 MHz and those from 15 on at 1.25 MHz.
Their level is the one that the self-test row of section 5.1 measures, on
a bench that keeps one plate enabled for two frames in a row; no bench of
the project runs the self-test with the sequencer acting, so this is worked
from that bench's window and the RC, not simulated. Averaged over
whole frames with the plates alternating, the step fails the self-test
row: at 1 MHz the settling alone lowers it by 2 RC / 24 us, 6.9 to 10.4 %
at the sign-off corners (worked here from the RC of section 5.4), and a
frame read from its cycle 0 loses the held cycles of the other sign too.

4 Input requirements
====================

The front end takes its carrier, its reference current and its supply from
outside, and reads a sensor whose stators are not at their nominal value.
The table below gives what it needs of each.

.. list-table::
   :header-rows: 1

   * - Input
     - Requirement
   * - CLK
     - 0.8 to 1.25 MHz, duty cycle 40 to 60 %, edges of 1 to 20 ns, through
       up to 1 kOhm
   * - IBIAS
     - 10 uA +- 10 % (9 to 11 uA) into the pin, from a current source to
       VDD; over this range the supply-good detector releases below 1.08 V
       at every corner, at mean + 3 sigma under mismatch (section 4.4)
   * - VDD
     - 1.08 to 1.32 V, ramps of 1 to 50 us tested, RST_N released before
       or after the ramp ends
   * - Sensor
     - stators 50 fF +- 15 %, proof mass to VSS 1 pF

4.1 Inputs moved one at a time
------------------------------

The main figures were measured at tt with each input moved on its own
(``make inputs``, which runs the demod, supply, noise and settle benches
with ``--at``), on the circuits and benches of commit a4f7039. The figures
at the nominal inputs (1 MHz, 50 %, 1 ns edges, 10 uA) are those of
section 5 at tt. The table below gives each figure with one input moved.

.. list-table::
   :header-rows: 1

   * - Input moved
     - gain (%)
     - supply (mA)
     - noise (zF/rtHz)
     - settling (ns)
   * - CLK at 1.25 MHz (0.8 us)
     - 98.71
     - 0.4514
     -
     -
   * - CLK at 0.8 MHz (1.25 us)
     - 99.10
     - 0.4506
     -
     -
   * - duty cycle 40 %
     - 98.63
     - 0.4509
     -
     -
   * - duty cycle 60 %
     - 98.77
     - 0.4509
     -
     -
   * - CLK edges 5 ns
     - 98.68
     - 0.4510
     -
     -
   * - CLK edges 20 ns (commit 4d01a19)
     - 98.74
     - 0.4513
     -
     -
   * - IBIAS 8 uA
     - 98.48
     - 0.3658
     - 9.08
     - 28.0
   * - IBIAS 12 uA
     - 98.87
     - 0.5346
     - 8.69
     - 23.1

The row at 20 ns edges comes from the demodulator and supply benches at
tt on commit 4d01a19, whose benches put breakpoints along control edges
slower than 5 ns; without them ngspice stopped with "timestep too small",
a numerical failure of the simulator rather than of the circuit (design
notes 10.9). The clock frequency and its edges move the gain by
under 0.5 %. The supply current follows IBIAS, about 42 uA for each uA,
and stays within 0.5 mA at tt up to about 11.1 uA, above the top of the
tolerance in the input table. The supply-good threshold also rises with
IBIAS, by about 25 mV a microampere (section 4.4), so the 8 and 12 uA rows,
outside that tolerance, are figures at tt alone.

4.2 Clock duty cycle
--------------------

The driver parks PM at VDD/2 while the reset stores the inputs (section
3.1), so the amplifier output is a square wave symmetric about its reset
level and the demodulated step is Vc * dC / Cfb whatever the duty cycle.
Before the park each point of duty moved the gain by 2 %. The table below
gives the gain at every corner at CLK duty cycles of 45, 50 and 55 %, from
the demodulator bench over whole frames (rows gain and gain_duty of the
sign-off run of section 5). At tt, 40 and 60 % read 98.63 and 98.77 %
on the circuits of commit a4f7039 (section 4.1).

.. list-table::
   :header-rows: 1
   :widths: 34 9 13 11 11 11 11

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain at CLK duty 45 %
     - %
     - 95 to 105
     - 99.16
     - 100.75
     - 100.80
     - 98.01
   * - gain at CLK duty 50 %
     - %
     - 95 to 105
     - 99.19
     - 100.78
     - 100.83
     - 97.97
   * - gain at CLK duty 55 %
     - %
     - 95 to 105
     - 99.23
     - 100.80
     - 100.86
     - 97.92

4.3 Sensor stators
------------------

The cancellation plates are cap_cmim and follow the kit's capacitor corner,
while the sensor's stators do not, and a real sensor's stators sit 10 to
20 % off nominal. Each carrier edge then moves the inputs' common mode by
the difference of the stators' and the plates' charge over the input
node's capacitance, and the part of the carrier that the inputs follow is
lost from the stators' swing. With the park the inputs move to half that
difference either side of their reset level. The table below gives the
gain and the settled input common mode (20 ns before each PM edge, from
VOCM) with both stators 15 % below and above nominal, at every corner
(rows gain_stators, input_cm_stators_high and input_cm_stators_low of the
sign-off run of section 5). The plates are sized 5 % above a stator, so that the window of stators
15 % off and the capacitor corner is centred on the reset level of each
corner (design notes 10.11). Every level then lies within the 30 mV
window, the lowest at fast_hot with the stators 15 % above nominal, 1.72 mV
inside it. The cancellation does not follow the stators, so a sensor
further off nominal moves that level by about 0.9 mV more for each point
(design notes 10.6).

.. list-table::
   :header-rows: 1
   :widths: 34 9 13 11 11 11 11

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - gain, stators 15 % below nominal
     - %
     - 95 to 105
     - 101.24
     - 102.78
     - 102.83
     - 100.10
   * - settled input common mode, highest, stators 15 % below
     - mV
     - at most 30
     - 10.56
     - 23.08
     - 19.93
     - 2.76
   * - settled input common mode, lowest, stators 15 % below
     - mV
     - at least -30
     - -20.86
     - -18.56
     - -21.63
     - -17.33
   * - gain, stators 15 % above nominal
     - %
     - 95 to 105
     - 97.23
     - 98.85
     - 98.91
     - 95.93
   * - settled input common mode, highest, stators 15 % above
     - mV
     - at most 30
     - 3.69
     - 2.75
     - -0.37
     - 13.23
   * - settled input common mode, lowest, stators 15 % above
     - mV
     - at least -30
     - -13.77
     - 1.86
     - -1.22
     - -28.28

4.4 Supply and start-up
-----------------------

The supply-good detector holds the sequencer in its reset state until VDD
can run the amplifier, so RST_N may be released at any time during the
ramp. It releases once a PMOS with a fixed share of VDD across its gate
carries more than a copy of IBIAS. At that current density the PMOS's
source-gate voltage has no temperature coefficient, so the threshold
follows the device corner and IBIAS, by about 25 mV a microampere, but not
the resistor corner or the temperature. The table below gives its
thresholds from the detector bench (por), which ramps VDD from 0 to 1.4 V
and back in 200 us each and reads PORN at half of VDD. The mean + 3 sigma
rows come from 40 mismatch samples at each corner in the sign-off run of
section 5, the nominal rows from ``signoff sim --samples 0`` of the same
bench on the same commit. In that sign-off run, with VDD held at 1.08 V
for 300 us, PORN was high in every sample at 10 and 11 uA, and with IBIAS
missing it stayed below 0.002 % of VDD.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Supply-good detector (V)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - rising threshold, IBIAS 10 uA
     - 0.925
     - 0.987
     - 0.991
     - 0.846
   * - rising threshold, mean + 3 sigma, IBIAS 10 uA
     - 0.952
     - 1.014
     - 1.016
     - 0.872
   * - rising threshold, mean + 3 sigma, IBIAS 11 uA
     - 0.974
     - 1.035
     - 1.041
     - 0.897
   * - falling threshold, IBIAS 10 uA
     - 0.885
     - 0.945
     - 0.948
     - 0.809

The hysteresis is 37 to 43 mV. At the crossings of the specification's
ranges, 40 samples each with 11 uA, the rising threshold reads at most
1.034 V at mean + 3 sigma with ss devices and bcs passives at -20 C, and
0.897 V with ff devices and wcs passives at 85 C (``signoff sim`` of the
detector bench with signoff/crossings/asaph_sense_crossings.toml on commit
bf040f2). With the nominal sample, 8 and 12 uA put the rising threshold at
0.877 and 0.968 V at tt and at 0.938 and 1.039 V at slow_hot (``signoff
sim --at ibias``, the same commit).

The start-up bench ramps the supply in 1 us and in 50 us, releases RST_N
during and after the ramp, and starts once from an all-high state. The
first reset then leaves the output common mode within the figures below of
VOCM (start-up bench of the sign-off run of section 5).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Start, output common mode from VOCM (mV)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - all-high start, reset closed from the first instant
     - -2.64
     - 4.08
     - 1.03
     - -5.47
   * - 1 us ramp, RST_N released during the ramp
     - -2.64
     - 4.08
     - 1.03
     - -5.47
   * - 1 us ramp, RST_N released 4 us after it
     - -2.64
     - 4.08
     - 1.03
     - -5.47
   * - 50 us ramp, RST_N released 5 us after it
     - -2.64
     - 4.08
     - 1.03
     - -5.47
   * - 50 us ramp, RST_N released 5 us into it, first reset
     - 0.40
     - 4.08
     - 1.03
     - -0.59
   * - the same start, second reset
     - -2.64
     - 4.08
     - 1.03
     - -5.47
   * - VDD when the early start's first reset opens (V)
     - 1.044
     - 1.079
     - 1.079
     - 0.963

The worst, 5.47 mV at fast_hot, is the startup row of section 5, against
20 mV.

5 Electrical characteristics
============================

The figures of this section come from the sign-off run of ``.ci/run`` on
a clean clone of commit bf040f2, 2026-12-23 (``signoff run
signoff/asaph_sense.toml`` and ``signoff run signoff/ota.toml``). In every transistor bench the amplifier core is its
extracted layout and every other cell is its xschem netlist with junction
areas and estimated wire loads. The model row is marked as such. The sign-off
corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 14 16

   * - Corner
     - Devices
     - Resistors and capacitors
     - VDD (V)
     - Temperature (C)
   * - tt
     - typical
     - typical
     - 1.20
     - 27
   * - slow_cold
     - slow
     - worst case
     - 1.08
     - -20
   * - slow_hot
     - slow
     - worst case
     - 1.08
     - 85
   * - fast_hot
     - fast
     - best case
     - 1.32
     - 85

5.1 Main figures
----------------

The table below gives every figure at every corner with the limit that
holds it. Noise is an estimate from .noise at a fixed operating point,
since ngspice has no periodic noise analysis. Two rows miss their limit and
are recorded as out of reach: noise, set by the PMOS input pair's flicker
noise (section 6), and the leakage into the inputs at 85 C, gate tunnelling
of the pair and the switch junctions. The gain and chain rows average the
filtered output over whole frames of 24 cycles, the demodulator's hold and
the reset included, as a converter after the front end sees it. The
self-test row averages a whole frame in the same way, but with one plate
enabled for two frames in a row, where the sequencer alternates the plates
frame by frame; section 3.3 says how a tester reads the step. The rows
with the clock and the sensor off nominal are in sections 4.2 and 4.3.

.. list-table::
   :header-rows: 1
   :widths: 34 9 13 11 11 11 11

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input-referred noise at 1 MHz (.noise estimate)
     - zF/rtHz
     - at most 5
     - 8.88
     - 9.19
     - 11.78
     - 8.73
   * - demodulated 5 fF step, share of Vc * delta C / Cfb, whole frames
     - %
     - 95 to 105
     - 99.19
     - 100.78
     - 100.83
     - 97.97
   * - self-test step, share of Vc * Ctest / Cfb, one plate for two
       frames
     - %
     - 95 to 105
     - 100.13
     - 100.14
     - 99.18
     - 100.61
   * - whole chain with the sequencer, 5 fF step, whole frames
     - %
     - 95 to 105
     - 99.39
     - 100.72
     - 100.42
     - 97.58
   * - value held through the hold, from the frame mean, share of full scale
     - %
     - at most 0.5
     - 0.16
     - 0.16
     - 0.21
     - 0.48
   * - settling to 0.1 % after a carrier edge
     - ns
     - at most 100
     - 25.3
     - 25.7
     - 29.6
     - 26.4
   * - phase margin, signal loop
     - deg
     - at least 55
     - 95.1
     - 102.0
     - 94.6
     - 89.8
   * - phase margin, common-mode loop
     - deg
     - at least 55
     - 68.6
     - 74.9
     - 68.6
     - 60.3
   * - phase margin, reset closed
     - deg
     - at least 45
     - 57.7
     - 67.3
     - 60.2
     - 48.9
   * - output common mode after the first reset, worst start
     - mV
     - at most 20
     - 2.64
     - 4.08
     - 1.03
     - 5.47
   * - supply current, IBIAS included
     - mA
     - at most 0.5 (tt)
     - 0.449
     - 0.426
     - 0.428
     - 0.467
   * - supply-good rising threshold, mean + 3 sigma of 40 samples, IBIAS
       10 and 11 uA, the higher
     - V
     - at most 1.08
     - 0.974
     - 1.035
     - 1.041
     - 0.897
   * - input common mode after the reset, from VOCM
     - mV
     - -20 to 20
     - -5.30
     - 2.22
     - -0.89
     - -9.03
   * - settled input common mode in operation, highest, from VOCM
     - mV
     - at most 30
     - -1.69
     - 12.31
     - 9.22
     - 0.22
   * - settled input common mode in operation, lowest, from VOCM
     - mV
     - at least -30
     - -8.52
     - -7.77
     - -10.87
     - -14.88
   * - input common-mode drift over a frame
     - mV
     - at most 10
     - 0.86
     - 0.26
     - 0.34
     - 7.94
   * - leakage into each input
     - pA
     - at most 13
     - 14.3
     - 4.8
     - 6.1
     - 54.2
   * - first-stage margin over vdss, reset open
     - mV
     - at least 50
     - 105.6
     - 82.9
     - 65.7
     - 94.6
   * - first-stage margin over vdss, reset closed
     - mV
     - at least 50
     - 105.6
     - 82.9
     - 65.7
     - 94.6
   * - model against transistors, 5 fF step
     - %
     - at most 3
     - 0.21
     - 0.34
     - 0.22
     - 0.08
   * - worked noise budget against .noise
     - %
     - at most 10
     - 0.49
     - 0.44
     - 0.44
     - 0.61

The supply current at tt, the specification's own row, is 0.449 mA. The
input range row, the first-stage margin through the uncancelled carrier
step at 1.08 V and cold, reads 38.1 mV at slow_cold against at least 0.
Its bench runs the step twice: with PM parked through the reset, where the
inputs swing to 72 mV above VOCM, and with PM high through the reset, where
they fall to 136 mV below it.

5.2 Mismatch
------------

Offset and supply rejection are run on 12 mismatch samples at tt with
fixed seeds, and read as the mean plus and minus three standard
deviations. The table below gives both ends. The supply-good detector's
rows run 40 samples at every corner (section 4.4).

.. list-table::
   :header-rows: 1
   :widths: 40 8 20 14 14

   * - Figure
     - Unit
     - Limit
     - Low end
     - High end
   * - input-referred offset, no trim
     - fF
     - -0.5 to 0.5
     - -0.181
     - 0.195
   * - 50 kHz tone at the demodulator, 10 mV at 1.05 MHz on VDD
     - uV
     - at most 100
     - -2.8
     - 21.4
   * - supply rejection, the same tone against 10 mV
     - dB
     - at least 55 (stretch)
     - 50.1
     - 72.6

The stretch supply-rejection row misses by 4.9 dB. Most of the tone comes
from uneven coupling of SP and SN in the drawn amplifier core, and the
spread from the mismatch of the input pair, the first-stage sinks and loads
and the capacitors on the carrier path (design notes 10.8).

5.3 Sequencer
-------------

The sequencer's own rows come from the same run. The logic bench runs the
RTL around the model at each corner, with the model parameters of that
corner. The flow rows come from one routed block timed at the standard
cells' slow and fast Liberty corners with a 5 % derate. The table below
gives them.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Limit
     - Result
   * - rule failures of the self-checking testbench, every corner
     - 0
     - 0
   * - unknown outputs after reset, every input order (Icarus)
     - 0
     - 0
   * - worst setup slack, slow Liberty corner (ns)
     - at least 0
     - 498.0
   * - worst hold slack, slow Liberty corner (ns)
     - at least 0
     - 0.293
   * - worst setup slack, fast Liberty corner (ns)
     - at least 0
     - 498.8
   * - worst hold slack, fast Liberty corner (ns)
     - at least 0
     - 0.124
   * - routing and KLayout DRC violations of the routed block
     - 0
     - 0

The flow does not run the kit's density rules on the routed block.

5.4 Carrier ripple and baseband noise
-------------------------------------

The demodulator's RC low-pass sets both the carrier ripple that reaches
VOP - VON and the band over which the amplifier's noise is integrated.
With the park of section 3.1 the amplifier output is symmetric about its
reset level, so the demodulated signal is nearly constant and the ripple is
small. The table below gives, at every corner, the ripple (peak to peak
over the last four carrier periods before the second hold of the
demodulator bench), the value held through the hold against the mean of
the carrier periods (row held_value), the low-pass time constant (model
bench), and the amplifier's noise integrated over the low-pass's noise
bandwidth 1/(4 RC), referred to the input and at the output. Figures are
from the sign-off run of section 5, except that the integrated noise is
worked here from its in_zf and rc_us.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - carrier ripple, VOP - VON, peak to peak
     - mV
     - 0.174
     - 0.106
     - 0.121
     - 0.407
   * - value held through the hold, from the mean
     - % of full scale
     - 0.16
     - 0.16
     - 0.21
     - 0.48
   * - low-pass time constant RC
     - us
     - 1.013
     - 1.224
     - 1.248
     - 0.829
   * - noise bandwidth 1/(4 RC)
     - kHz
     - 247
     - 204
     - 200
     - 302
   * - input noise over that band, rms
     - aF
     - 4.41
     - 4.15
     - 5.27
     - 4.80
   * - the same at VOP - VON, rms
     - uV
     - 26.5
     - 20.4
     - 25.9
     - 35.1

The integrated noise is 0.08 to 0.11 % of the 5 fF full scale. The
low-pass's own kT/C on its capacitance across VOP and VON (four 81.6 um
cap_cmim squares, about 40 pF at the kit's 1.5 fF/um2) adds about 10 uV
rms at the output, well below the amplifier's share. A converter that
filters further takes less noise in proportion to the square root of its
own bandwidth. A larger RC would lower both the ripple and the noise, at
the cost of a slower response to a step, whose time constant is RC.

6 Noise
=======

The input-referred noise at 1 MHz reads 8.73 to 11.78 zF/rtHz over the
corners against a limit of 5 zF/rtHz, and is recorded as out of reach. The
specification names a PMOS input pair, and the kit's sg13_lv PMOS has its
flicker corner above 1 MHz, so the pair alone carries 81 to 84 % of the
noise power at every corner. The budget below works the figure out
contributor by contributor from the operating point. The spectrum below is
the noise bench's input-referred density at tt.

.. image:: noise_spectrum.png
   :alt: input-referred noise density at tt

6.1 Referral to the input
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

6.2 Worked budget at tt
-----------------------

The operating point at tt is listed below for one half of the amplifier,
summed over the fingers of the extracted layout. The two halves read the
same to three digits.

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
   * - input pair
     - 16
     - 72.6
     - 1.337
     - 35.6
     - 2.80e-23
     - 8.05e-23
   * - fold sink
     - 6
     - 47.9
     - 0.520
     - 18.8
     - 6.54e-24
     - 1.61e-24
   * - CMFB sink
     - 4
     - 40.6
     - 0.409
     - 18.5
     - 5.22e-24
     - 5.20e-24
   * - cascode
     - 4
     - 15.9
     - 0.373
     - 18.6
     - 4.23e-24
     - 1.71e-24
   * - PMOS load
     - 3
     - 15.9
     - 0.087
     - 0.92
     - 2.19e-24
     - 6.64e-25
   * - second stage
     - 5
     - 80.8
     - 0.959
     - 20.3
     - 2.19e-23
     - 1.33e-22
   * - output sink
     - 16
     - 80.8
     - 0.893
     - 30.5
     - 1.13e-23
     - 2.63e-24

The input node SP holds the capacitances below. The neutralisation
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
   * - cancellation plates, 100 fF and 111 fF in series
     - 52.60
   * - test capacitor
     - 4.98
   * - wiring outside the amplifier (estimate)
     - 3.00
   * - extracted wiring (3.53 fF to SN counted twice)
     - 15.35
   * - input pair, gate to source and bulk with overlaps
     - 52.71
   * - input pair, gate to drain with overlap
     - 21.95
   * - neutralisation capacitor to DN
     - 38.30
   * - reset and clamp switches, junction and overlap
     - 1.25
   * - Ctot, fold nodes still
     - 440.1
   * - Ctot,A, fold gain A = 2.65
     - 398.2

The fold node sees the cascode's gm + gmb + gds and the drain conductance of
the pair and both sinks, so the cascode takes k = 0.856 of a fold-node
current and the fold gain is A = 2.65. With Vc = 0.5998 V and
Cfb = 99.96 fF, the contributors are worked as follows. The budget takes
the mean of the two inputs, 440.3 fF for Ctot and 398.4 fF for Ctot,A,
since SN's wiring differs from SP's. The last column is the same group read
from the .noise plot, as a cross-check only.

.. list-table::
   :header-rows: 1
   :widths: 18 46 12 12

   * - Contributor
     - Working at tt
     - Budget (zF/rtHz)
     - .noise (zF/rtHz)
   * - input pair
     - 10.4 pA/rtHz over 1.337 mS is 7.79 nV/rtHz, times 440.3 fF is 3.43e-21 C/rtHz per side. Correlated gate noise adds 0.6 % in power.
     - 8.114
     - 8.065
   * - pair gate current
     - 15.6 pA of tunnelling current, 2.24 fA/rtHz over omega per side
     - 0.839
     - 0.839
   * - CMFB sinks
     - 3.23 pA/rtHz times 440.3 fF over 1.337 mS
     - 2.507
     - 2.508
   * - fold sinks
     - 2.85 pA/rtHz times 440.3 fF over 1.337 mS
     - 2.217
     - 2.218
   * - PMOS loads
     - 1.69 pA/rtHz times 398.4 fF over 0.856 * 1.337 mS
     - 1.386
     - 1.387
   * - cascodes
     - 2.44 pA/rtHz over 1.337 mS times abs(398.4 / 0.856 - 440.3) fF
     - 0.109
     - 0.109
   * - test-plate drivers
     - 2.65 pA/rtHz over 0.41 mS is 6.4 nV/rtHz on each 4.98 fF plate
     - 0.075
     - 0.076
   * - references
     - 84.8 nV/rtHz on VOCM at 1 MHz times 0.47 fF of wiring difference
     - 0.066
     - 0.059
   * - second stage
     - 13.0 pA/rtHz times omega * 797 fF over 1.144 mS * 0.959 mS, times 398.4 fF
     - 0.056
     - 0.065
   * - resistors
     - Rz = 2254 Ohm in series with Cc = 797 fF, low-pass 12.5 kOhm
     - 0.026
     - 0.026
   * - clamp, reset
     - switches open
     - 0.0041, 0.0039
     - 0.017, 0.029
   * - bias, CMFB, demodulator switches
     - shared nodes and the closed demodulator switch (Ron = 138 Ohm)
     - 0.0035, 0.0003, 0.0005
     - 0.055, 0.008, 0.0006
   * - root sum of squares
     - budget against the noise bench's in_zf
     - 8.927
     - 8.884

The budget reads 0.49 % above the .noise estimate at tt. The input pair
carries 83 % of the budget's power, the two sinks 14 % and the loads
2.4 %. The groups that reach the output only through common-mode paths
(bias, CMFB, clamp and reset) are below the .noise plot's figures, because
the budget counts only the asymmetries it can see at the operating point,
and none of them exceeds 0.06 zF/rtHz at tt.

6.3 Every corner
----------------

The budget of every contributor at every corner is listed below, with the
noise bench's estimate and the difference that the noise_budget row holds
to 10 %.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Contributor (zF/rtHz)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input pair
     - 8.114
     - 8.439
     - 10.857
     - 7.887
   * - pair gate current
     - 0.839
     - 0.542
     - 0.585
     - 1.424
   * - CMFB sinks
     - 2.507
     - 2.515
     - 3.190
     - 2.458
   * - fold sinks
     - 2.217
     - 2.330
     - 2.903
     - 2.160
   * - PMOS loads
     - 1.386
     - 1.353
     - 1.791
     - 1.482
   * - cascodes
     - 0.109
     - 0.053
     - 0.075
     - 0.191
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
     - 0.056
     - 0.059
     - 0.091
     - 0.054
   * - resistors
     - 0.026
     - 0.028
     - 0.042
     - 0.024
   * - clamp
     - 0.0041
     - 0.0001
     - 0.0124
     - 0.0980
   * - reset
     - 0.0039
     - 0.0000
     - 0.0061
     - 0.0761
   * - bias
     - 0.0035
     - 0.0035
     - 0.0045
     - 0.0036
   * - demodulator switches
     - 0.0005
     - 0.0006
     - 0.0012
     - 0.0006
   * - CMFB
     - 0.0003
     - 0.0003
     - 0.0004
     - 0.0003
   * - budget_zf
     - 8.927
     - 9.226
     - 11.835
     - 8.786
   * - noise_zf (.noise, as the noise bench)
     - 8.884
     - 9.185
     - 11.783
     - 8.733
   * - error_pct
     - 0.49
     - 0.44
     - 0.44
     - 0.61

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
     - 440.3
     - 458.6
     - 456.7
     - 422.0
   * - Ctot,A (fF)
     - 398.4
     - 405.5
     - 399.7
     - 392.1
   * - gm1 per side (mS)
     - 1.337
     - 1.453
     - 1.160
     - 1.204
   * - fold gain A
     - 2.65
     - 2.64
     - 2.82
     - 2.63
   * - cascode share k
     - 0.856
     - 0.861
     - 0.849
     - 0.842

6.4 Noise at baseband
---------------------

The low-pass resistors of the demodulator add their thermal noise after the
demodulator, at baseband, where the 1 MHz figure cannot see it. Two
resistors of R give sqrt(8kTR) across VOP - VON, and the demodulated output
is Vc * delta C / Cfb, so their share referred to the input is
sqrt(8kTR) * Cfb / Vc. R is measured at each corner on a second
demodulator cell in the bench, with 2 uA through one resistor alone. A
.noise run at 10 kHz on VOP - VON with the demodulator held in one phase
(DEM and DEN high) gives the demodulator cell's own share (both resistors,
the closed switches and their drivers) as baseband_nv. The total is the root
sum of squares of in_zf and that share. The baseband figures at every
corner are listed below.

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
     - 20.43
     - 19.65
     - 23.61
     - 21.31
   * - baseband_zf (zF/rtHz)
     - 3.41
     - 4.00
     - 4.80
     - 2.91
   * - in_zf at 1 MHz (zF/rtHz)
     - 8.88
     - 9.19
     - 11.78
     - 8.73
   * - total_zf at VOP - VON (zF/rtHz)
     - 9.51
     - 10.02
     - 12.72
     - 9.21

The .noise share exceeds sqrt(8kTR) by 0.4 to 0.6 %, the on-resistance of
the closed switches. With the switches static, the amplifier's own noise at
10 kHz, mostly the pair's flicker noise, passes straight to VOP - VON
(365.4 nV/rtHz at tt), while in operation the demodulator moves it to 1 MHz
and the low-pass removes it, so that figure is not one of the front end in
operation.

The demodulator is held for three cycles of every frame of 24, and the
low-pass keeps its value meanwhile. The model's long record (section 7.2)
reads the baseband output 12.0 % above the in_zf put into it, of which the
hold explains sqrt(24/21), 6.9 %, so the density at VOP - VON in operation
lies above total_zf by about that much. No transistor bench runs a record
long enough to measure it.

6.5 Runs
--------

Every figure of this section comes from the budget and noise benches of
the sign-off run of section 5 (commit bf040f2), except the operating-point
table of section 6.2, which was read on commit 07f72dd. The driver's park
devices and the grown cancellation plates, the changes in the noise path
since, do not set the amplifier's bias, and the new run's budget reads the
same gm1 per side (1.337 mS at tt). The operating-point tables are read
from the device lines of the budget bench's log at tt, grouped by the
budget script's own classes. The amplifier core is its extracted layout,
and every other cell is simulated from its schematic netlist. Noise is a
.noise estimate at a fixed operating point, since ngspice has no periodic
noise analysis.

7 Model
=======

A real-number SystemVerilog model of the front end (``model/``, one module
for each block) follows the same blocks as the circuit, written as their
equations: the carrier amplitude Vc, Cfb and Ctest, the closed-loop time
constant and the loaded loop gain of the charge amplifier, its offset and
input-referred noise density, and the demodulator's switch timing and RC.
The model takes every parameter from block simulations that the model bench
makes at the same corner, and never from typed-in values. The blocks, their
equations and every parameter at every corner are given in the
asaph-sense model records, sections 1 and 2.

The model bench runs the model and the transistors on the demodulator
bench's 5 fF step. The table below gives both steps at each corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Agreement (%)
   * - tt
     - 29.807
     - 29.869
     - 0.21
   * - slow_cold
     - 24.730
     - 24.814
     - 0.34
   * - slow_hot
     - 24.698
     - 24.753
     - 0.22
   * - fast_hot
     - 35.855
     - 35.885
     - 0.08

The steps come from the model bench of the run of section 5, whose
transistor side is the demodulator bench with the amplifier core extracted.
The specification holds the agreement to 3 % at every corner.

7.1 Records
-----------

``make model-linearity`` on commit 1a8a42b ran the model alone at 21 values
of delta C from -5 to +5 fF, both signs, and ``make model-noise`` on the
same commit ran a seeded record of 65536 samples of 10 us with the
sequencer. Both are model figures, listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 40 24

   * - Record
     - Figure
     - Value
   * - linearity, 21 points from -5 to +5 fF
     - gain
     - 5.961 mV/fF
   * - 
     - gain against Vc / Cfb
     - 99.32 %
   * - 
     - offset
     - -0.033 mV
   * - 
     - largest deviation from the fitted line
     - 1.4e-7 % of full scale
   * - noise, 0.655 s at delta C = 0, seed 1
     - output density, 10 Hz to 1 kHz
     - 59.7 nV/rtHz
   * - 
     - referred to the input through Vc / Cfb
     - 9.94 zF/rtHz
   * - 
     - noise_zf put into the model
     - 8.88 zF/rtHz

The model is linear in delta C by its equations, so the deviation is
rounding, and the transfer curve below is a model figure. The transistor
benches measure the step at 5 fF only (section 5).

.. image:: transfer_curve.png
   :alt: model transfer curve from -5 to +5 fF

7.2 Baseband noise
------------------

The long record gives the baseband spectrum below, a model figure. It is
white down to the lowest bin, 6.1 Hz, because the model carries the
amplifier's noise as white at the carrier and the reset each frame removes
any drift. Its level lies 12.0 % above the density put in, which the model
records explain in part by the demodulator hold (section 6.4).

.. image:: baseband_noise.png
   :alt: model baseband output noise density

7.3 Step response
-----------------

The step response below is the whole chain at tt with the sequencer acting
(chain bench, ``make plots`` on commit 1a8a42b), a transistor figure with
the amplifier core extracted. The step is taken while the second frame's
reset is closed, and the output then rises with the low-pass's time
constant. The carrier ripple left by the low-pass is under 0.2 mV at tt
(section 5.4).

.. image:: step_response.png
   :alt: whole chain step response at tt

8 Layout
========

The amplifier core (the ota cell, with its CMFB, nulling resistor and
Miller and neutralisation capacitors) is drawn by one Magic Tcl script
(layout/ota.tcl) from the kit's device generators. The input pair is a
common-centroid ABBA array with dummies at both ends, and the two halves of
the amplifier are mirrored about the pair's axis. Its own configuration
(signoff/ota.toml) holds the drawn cell to zero errors in the kit's KLayout
DRC deck, an LVS match and the phase margin of its extracted netlist in a
loop bench. Every other bench of this datasheet also simulates that
extraction. The picture below is made by layout/snapshot.py.

The drawn core measures 6854 um2. In the run of section 5 it had zero
errors in the kit's KLayout DRC deck (density and antenna rules not run), an
LVS match against its schematic, and the phase margin below in the loop
bench with its extracted netlist, against at least 55 deg.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - phase margin of the extracted core in the loop bench (deg)
     - 96.0
     - 101.5
     - 94.5
     - 91.2


.. image:: ota_layout.png
   :alt: layout of the amplifier core

9 Front end for a 200 fF sensor
===============================

A variant of the front end reads a sensor with 200 fF stators. It keeps
every cell of the 50 fF front end but the three below, and has its own
configuration with the same locked limits and a 200 fF bench sensor. The
feedback capacitors stay at 100 fF, so the output for a given delta C is
that of the 50 fF front end, and the input node carries about 700 fF
instead of 440 fF. The cells that differ are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - Cell
     - Change from the 50 fF front end
     - Reason
   * - driver
     - cancellation plates of two cap_cmim in series, 15.95 um and 16.01 um squares (384 fF and 387 fF), 4 % below one stator; PMB inverter four times wider
     - the plates carry four times the charge, and at the +10 % cap corner plates equal to the stator lift the inputs 33.5 mV above VOCM
   * - feedback
     - reset switches 1.5/0.13 um
     - 620 fF on each input puts a pole near the reset loop crossover
   * - demod
     - low-pass of two 25 kOhm rppd and four 5 pF cap_cmim
     - the same 1 us at half the current, which the halved loop gain must supply at each switch change

9.1 Characteristics
-------------------

The figures below come from ``signoff run
signoff/variants/asaph_sense_200ff.toml -j 2``, 2026-12-23, on a working
tree whose circuits are those of commit a4f7039 (the start-up bench then
ran at a 5 ns step limit and the range bench held only the parked run), at
the four sign-off corners, with the amplifier core extracted and every
other cell from its schematic netlist. The run ended in SIGNOFF FAIL, on
the rows of section 9.2. The variant's configuration is kept outside CI
until those rows are met.

.. list-table::
   :header-rows: 1
   :widths: 34 9 13 11 11 11 11

   * - Figure
     - Unit
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input-referred noise at 1 MHz (.noise estimate)
     - zF/rtHz
     - at most 5
     - 14.72
     - 15.28
     - 19.64
     - 14.35
   * - demodulated 5 fF step, share of Vc * delta C / Cfb, whole frames
     - %
     - 95 to 105
     - 96.90
     - 99.60
     - 99.61
     - 93.46
   * - self-test step, share of Vc * Ctest / Cfb, one plate for two
       frames
     - %
     - 95 to 105
     - 99.19
     - 99.29
     - 98.10
     - 99.60
   * - whole chain with the sequencer, 5 fF step, whole frames
     - %
     - 95 to 105
     - 96.55
     - 99.83
     - 99.07
     - 93.44
   * - value held through the hold, from the frame mean, share of full scale
     - %
     - at most 0.5
     - 0.36
     - 0.32
     - 0.40
     - 0.54
   * - settling to 0.1 % after a carrier edge
     - ns
     - at most 100
     - 40.3
     - 39.8
     - 47.9
     - 43.6
   * - phase margin, signal loop
     - deg
     - at least 55
     - 93.2
     - 97.3
     - 92.9
     - 89.9
   * - phase margin, common-mode loop
     - deg
     - at least 55
     - 69.7
     - 76.2
     - 69.9
     - 61.4
   * - phase margin, reset closed
     - deg
     - at least 45
     - 53.2
     - 58.2
     - 50.3
     - 46.1
   * - output common mode after the first reset, worst start
     - mV
     - at most 20
     - 2.64
     - 4.55
     - 1.03
     - 5.47
   * - supply current, IBIAS included
     - mA
     - at most 0.5 (tt)
     - 0.452
     - 0.429
     - 0.431
     - 0.470
   * - input common mode after the reset, from VOCM
     - mV
     - -20 to 20
     - -5.02
     - 2.35
     - -0.72
     - -8.65
   * - settled input common mode in operation, highest, from VOCM
     - mV
     - at most 30
     - 2.22
     - 11.28
     - 8.24
     - 19.58
   * - settled input common mode in operation, lowest, from VOCM
     - mV
     - at least -30
     - -11.97
     - -6.40
     - -9.55
     - -37.76
   * - input common-mode drift over a frame
     - mV
     - at most 10
     - 0.48
     - 0.15
     - 0.19
     - 3.71
   * - leakage into each input
     - pA
     - at most 13
     - 14.3
     - 4.7
     - 6.1
     - 54.1
   * - first-stage margin over vdss, reset open
     - mV
     - at least 50
     - 105.6
     - 82.9
     - 65.7
     - 94.6
   * - first-stage margin over vdss, reset closed
     - mV
     - at least 50
     - 105.6
     - 82.9
     - 65.7
     - 94.6
   * - model against transistors, 5 fF step
     - %
     - at most 3
     - 0.18
     - 0.32
     - 0.25
     - 0.08
   * - worked noise budget against .noise
     - %
     - at most 10
     - 0.40
     - 0.36
     - 0.41
     - 0.53

Under 12 mismatch samples at tt the offset read -0.324 to +0.386 fF at
three standard deviations, and the 50 kHz tone at most 19.9 uV (supply
rejection 43.1 dB at three standard deviations, the stretch row). The
supply current at tt is 0.452 mA. The logic and flow rows read as in
section 5.3. The baseband noise at VOP - VON, the worked budget's total_zf,
is 15.5, 16.3, 20.8 and 14.9 zF/rtHz at tt, slow_cold, slow_hot and
fast_hot, with the low-pass resistors at sqrt(2) times their share in the
50 fF front end.

9.2 Rows not met
----------------

The rows below miss their limits in that run. Noise is out of reach as in
the 50 fF front end, and higher, since the PMOS pair's flicker noise now
works into about 700 fF, and the leakage into the inputs is that of the
50 fF front end. The others follow from the cancellation. Its plates are
cap_cmim and follow the cap corner while the stators do not, so at
fast_hot the plates leave part of the stators' common-mode charge
uncancelled, the inputs follow part of the carrier, and the stators see
less than the whole PM step. With the stators 15 % off nominal the error
grows. The park of PM at VDD/2 through the reset, which made the gain
independent of the duty cycle, moves the inputs both ways about their
reset level, so the uncancelled step of the input-range bench now lifts the
inputs by half the step, which takes the first stage out of saturation at
slow_cold with the 200 fF stators.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Figure
     - Reason
   * - noise
     - 14.35 to 19.64 zF/rtHz (the row stops on its out_of_reach records)
     - flicker noise of the PMOS pair
   * - input_leakage
     - 54.1 pA at fast_hot
     - gate tunnelling, as in the 50 fF front end
   * - gain, chain, gain_duty
     - 93.46, 93.44 and 93.45 % at fast_hot, against 95
     - uncancelled carrier at fast_hot
   * - held_value
     - 0.539 % at fast_hot, against 0.5
     - the carrier ripple at fast_hot, which the inputs' level moves, as in the 50 fF front end (0.48 % there, asaph-sense design notes 10.11)
   * - input_cm_low
     - -37.76 mV at fast_hot, against -30
     - uncancelled carrier
   * - gain_stators
     - 89.12 % at fast_hot with the stators 15 % high
     - as gain
   * - input_cm_stators_high, input_cm_stators_low
     - +47.84 and -66.16 mV at fast_hot with the stators 15 % high
     - as gain
   * - input_range
     - -42.84 mV at slow_cold, against 0
     - the parked reset lifts the inputs by half the uncancelled step

These need a cancellation that follows the stators (asaph-sense design
notes 10.6), and the input range needs the top of the parked swing held
within the first stage's range.

