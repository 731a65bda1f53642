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
mirror was cascoded. The startup and supply_good_threshold rows come from
``signoff sim`` of the start-up and detector benches on the circuits of
commit bf040f2, after the supply-good detector was redrawn (design notes
3.9), the detector bench with 40 mismatch samples at each corner and IBIAS
at 10 and 11 uA. The other rows were not run again after these changes.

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
     - 4.08
     - 2.61
     - stopped, 2.19 with a 5 ns step
     - 4.68
   * - supply_good_threshold (V)
     - at most 1.08
     - 1.035
     - 0.897
     - 1.034
     - 0.897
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

Every block kept working at every crossing. Three figures need a word.

At slow_cold_fast_rc the start-up bench stopped with "timestep too small"
at 185.3 us, 31 us into the 50 us ramp of its early start, with VDD at
0.67 V and the sequencer held in reset by the detector, while the
amplifier's output common mode swung by about 0.4 V. Run again with a 5 ns
step limit, which the bench does not use, every start read 2.19 mV, the
early start's first reset opening at 1.079 V. Before the detector was
redrawn the bench ran there and read 26.1 mV on commit 3acbd84 (19.5 mV on
0e51f44), its early start's first reset opening at 0.853 V.

The supply_good_threshold row is the highest mean + 3 sigma of 40 samples,
at 11 uA. The detector bench ramps its own supply, so fast_hot_low and
fast_hot read the same.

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
