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

{{INPUTS}}

5 Electrical characteristics
============================

{{CHARACTERISTICS}}

6 Noise
=======

{{NOISE}}

7 Model
=======

{{MODEL}}

8 Layout
========

{{LAYOUT}}

9 Front end for a 200 fF sensor
===============================

{{VARIANT}}
