..
   ----------------------------------------------------------------------------
   crossings.rst -- blocks at the crossings of the ranges
   ----------------------------------------------------------------------------

===========================
asaph-sense range crossings
===========================

1 Corners
=========

The sign-off corners pair slow devices with low supply and fast devices with
high supply. Each block's shortest bench was also run once at the crossings
that the specification's ranges allow, outside the sign-off run, with
``make crossings`` (signoff/crossings/asaph_sense_crossings.toml). The slow
and cold crossing is the sign-off corner slow_cold itself. The three others
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - best speed
   * - slow_cold_fast_rc
     - ss
     - 1.08 V
     - -20 C
     - best speed
   * - fast_hot_slow_rc
     - ff
     - 1.32 V
     - 85 C
     - worst speed

2 Results
=========

The run below is ``make crossings`` on commit 0e51f44, 2026-12-22, on the
schematic of every cell but the amplifier core, which is its extracted
layout. It ran the stability, noise, settle, demod, selftest, supply and
startup benches. Each figure is the worst of the bench at that corner. The
supply row alone comes from a later run, ``signoff sim`` of the supply bench
on commit ddab066 (slow_cold from signoff/asaph_sense.toml, the three
crossings from signoff/crossings/asaph_sense_crossings.toml), after the bias
mirror was cascoded. The other rows were not run again after that change.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_cold_fast_rc
     - fast_hot_slow_rc
   * - gain (%)
     - 95 to 105
     - 100.28
     - 97.50
     - 97.75
     - 100.08
   * - self_test (%)
     - 95 to 105
     - 98.95
     - 98.99
     - 99.07
     - 99.22
   * - pm_signal (deg)
     - at least 55
     - 101.5
     - 89.6
     - 92.1
     - 99.6
   * - pm_cmfb (deg)
     - at least 55
     - 74.5
     - 59.8
     - 64.0
     - 72.3
   * - pm_reset (deg)
     - at least 45
     - 66.4
     - 48.9
     - 52.0
     - 65.5
   * - startup (mV)
     - at most 20
     - 4.4
     - 2.5
     - 19.5
     - 4.5
   * - settling (ns)
     - at most 100
     - 25.8
     - 30.2
     - 22.0
     - 29.2
   * - reset_common_mode (mV)
     - -20 to 20
     - 2.4
     - -4.8
     - 0.2
     - -7.2
   * - supply current (mA)
     - at most 0.5
     - 0.424
     - 0.446
     - 0.424
     - 0.465
   * - noise (zF/rtHz)
     - at most 5
     - 9.13
     - 10.60
     - 8.43
     - 9.26
   * - input_leakage (pA)
     - at most 13
     - 4.7
     - 55.6
     - 5.0
     - 49.6

Every block kept working at every crossing. Two figures need a word.

The start-up row reads 19.5 mV at slow_cold_fast_rc against 20 mV. The
figure comes from the start whose RST_N is released during a 50 us ramp, so
its first reset ends with the supply just above the supply-good threshold,
and the low resistor corner puts VOCM at 270 mV. Every other start reads
2.1 mV there. The row is met, with little margin, and it is not added as a
row of its own, since the sign-off run already holds the same row at every
corner.

The supply current read 0.508 mA at fast_hot_slow_rc in the first run,
above the 0.5 mA that the specification sets at the typical corner only.
The amplifier's bias current followed the supply through the output
conductance of the bias cell's mirror. That mirror is now cascoded (design
notes 2.8), and the supply current reads 0.465 mA at fast_hot_slow_rc, the
highest of every sign-off and crossing corner. The project row
supply_current_corners holds 0.5 mA at every corner, the crossings
included.

The noise and input_leakage rows are missed here as at the sign-off
corners, for the reasons given in the design notes.
