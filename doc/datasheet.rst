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
and an RC low-pass (12.5 kOhm and 40 pF a side) return it to baseband:

   VOP - VON = Vc * dC / Cfb

which is 30 mV for a 5 fF step at 1.2 V. A positive dC gives a positive
output.

An inverted copy of the carrier drives two cancellation plates onto the
amplifier inputs, so the stators' common-mode charge does not move the
inputs away from VOCM. Each plate is two capacitors in series, together
equal to one stator, which halves their mismatch, and their middle node is
returned to VCL with every clamp and reset. The amplifier inputs have no
DC path, so reset switches across Cfb return inputs and outputs to VOCM once
every frame of 24 carrier cycles. Two 5 fF test capacitors driven in phase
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
RTL). In every cycle but the first two PM follows CLK. The table below gives
what each cycle of a frame does. Every phase is defined at PM, which is
high while CLK is high.

.. list-table::
   :header-rows: 1

   * - Cycle
     - PM
     - Reset (RST)
     - Clamp (CLP)
     - Demodulator (DEN)
   * - 0
     - held high
     - open
     - on, SP and SN at VCL
     - held
   * - 1
     - held high
     - closes at the falling CLK edge, opens at the rising edge that ends
       the cycle
     - off
     - held
   * - 2
     - falls half a cycle after the reset opens
     - open
     - off
     - held
   * - 3 to 23
     - follows CLK
     - open
     - off
     - running

The hold of PM is set and cleared by rising-edge registers, so PM carries no
runt pulse, and no reset edge falls on a carrier edge. The reset is closed
for half a cycle, a duty of 1/48. The clamp ties the inputs to VCL, a copy
of VOCM that the amplifier cannot pull, before the reset closes, so the
amplifier never closes its unity-gain loop from an unknown state.

3.2 Reset and start-up
----------------------

While RST_N is low, or while the supply-good detector holds POR_N low, PM
is held high, the reset is open, the clamp is on and the demodulator is
held. Both resets are asserted asynchronously and released through the
same two flip-flops on CLK, so the first frame starts with cycle 0 on the
third rising CLK edge after the later release.

3.3 Self-test
-------------

While TEST is high (after two flip-flops of synchronisation), the positive
test plate moves in phase with PM for 16 PM pulses and the negative plate for
the next 16, and so on. The plate enables change only at falling PM edges
outside the hold, so every test charge step falls on a PM edge. The output
then alternates between +Vc * Ctest / Cfb and -Vc * Ctest / Cfb, 30 mV at
1.2 V. The self-test stops within three PM pulses of TEST falling.

4 Input requirements
====================

The front end takes its carrier, its reference current and its supply from
outside. The table below gives what it needs of each.

.. list-table::
   :header-rows: 1

   * - Input
     - Requirement
   * - CLK
     - 1 MHz, 50 % duty cycle, edges of 1 to 20 ns, through up to 1 kOhm
   * - IBIAS
     - 10 uA into the pin, from a current source to VDD
   * - VDD
     - 1.08 to 1.32 V, ramps of 1 to 50 us tested, RST_N released before
       or after the ramp ends

The main figures were measured at tt with each input moved on its own
(``make inputs``, which runs the demod, supply, noise and settle benches
with ``--at``), on commit 8f03a9d, whose circuits are those of the sign-off run. The figures at the nominal
inputs are those of section 5 at tt.

The table below gives each figure with one input moved from its nominal
value (1 MHz, 50 %, 1 ns edges, 10 uA).

.. list-table::
   :header-rows: 1

   * - Input moved
     - gain (%)
     - supply (mA)
     - noise (zF/rtHz)
     - settling (ns)
   * - CLK at 1.25 MHz (0.8 us)
     - 98.78
     - 0.4467
     -
     -
   * - CLK at 0.8 MHz (1.25 us)
     - 99.25
     - 0.4458
     -
     -
   * - duty cycle 40 %
     - 118.97
     - 0.4462
     -
     -
   * - duty cycle 60 %
     - 79.07
     - 0.4462
     -
     -
   * - CLK edges 5 ns
     - 99.03
     - 0.4462
     -
     -
   * - CLK edges 20 ns
     - 99.11
     - 0.4464
     -
     -
   * - IBIAS 8 uA
     - 98.82
     - 0.3611
     - 9.08
     - 28.4
   * - IBIAS 12 uA
     - 99.15
     - 0.5298
     - 8.69
     - 23.4

The demodulated step depends on the duty cycle, because the amplifier is
reset with PM high: its output sits at the reset level for the high part of
each period and carries the whole charge step for the low part, so the
filtered output is 2 * (1 - D) * Vc * dC / Cfb for a duty cycle D. Each
point of duty-cycle error moves the gain by 2 %, so the 5 % gain limit
leaves a duty cycle of 50 +- 1 % to the clock once the circuit's own error
is taken. The clock frequency and its edges move the gain by well under
1 %. The supply current follows IBIAS, about 42 uA for each uA, so IBIAS
must stay within about 11.3 uA to keep the supply current within
0.5 mA at tt.

The supply-good detector holds the sequencer in its reset state until VDD
can run the amplifier, so RST_N may be released at any time during the
ramp. The start-up bench ramps the supply in 1 us and in 50 us, releases
RST_N during and after the ramp, and starts once from an all-high state.
The first reset then leaves the output common mode within the figures below
of VOCM ({{IN_STARTUP_RUN}}).

{{IN_STARTUP}}

5 Electrical characteristics
============================

{{CHARACTERISTICS}}

6 Noise
=======

{{NOISE}}

7 Model
=======

A real-number SystemVerilog model of the front end (``model/``, one module
for each block) follows the same blocks as the circuit, written as their
equations: the carrier amplitude Vc, Cfb and Ctest, the closed-loop time
constant and the loaded loop gain of the charge amplifier, its offset and
input-referred noise density, and the demodulator's switch timing and RC.
The model takes every parameter from block simulations that the model bench
makes at the same corner, and never from typed-in values. The blocks, their
equations and every parameter at every corner are given in the model
records (doc/model_records.rst).

The model bench runs the model and the transistors on the demodulator
bench's 5 fF step. The table below gives both steps at each corner.

{{MODEL_TABLE}}

The records below run on the model alone and are model figures. Their
parameters come from the model bench's block decks at tt.

{{MODEL_RECORDS}}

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

{{LAYOUT_TABLE}}

.. image:: ota_layout.png
   :alt: layout of the amplifier core

9 Front end for a 200 fF sensor
===============================

{{VARIANT}}
