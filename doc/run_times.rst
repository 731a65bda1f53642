..
   ----------------------------------------------------------------------------
   run_times.rst -- bench and sign-off run times
   ----------------------------------------------------------------------------

=====================
asaph-sense run times
=====================

1 Benches
=========

The times below are wall times of single runs inside the whole sign-off run
of commit 768b24d, on an 8-core machine, with every bench spread over the
cores by signoff, so that each run shared the machine with seven others.
Alone, a run takes about half as long. ngspice runs on one thread in every
deck. The amplifier core is its extracted layout in every bench, which is
slower than the schematic was: the chain bench took 62 s for 34 us of the
first landing and now takes about 7.5 minutes for 83 us.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Time at tt
   * - noise
     - .op, .ac and .noise at 1 MHz
     - 4 s
   * - stability
     - .op twice and eight .ac sweeps
     - 9 s
   * - margins
     - .op, amplify and reset
     - under 10 s
   * - range
     - 6.6 us at slow_cold, cancellation held
     - 44 s
   * - settle
     - one reset and the run to the delta C step and after it
     - 112 s
   * - demod
     - two runs of 13 us
     - 198 s
   * - selftest
     - two runs, one for each test plate
     - 225 s
   * - offset
     - 13 us per sample
     - 90 s per sample, 12 samples
   * - psrr
     - 28 us per sample
     - 219 s per sample, 12 samples
   * - supply
     - 13 us
     - 47 s
   * - startup
     - 245 us, five starts in one run
     - 406 s
   * - chain
     - 83 us with the sequencer in d_cosim, three frames of 24 cycles
     - 458 s

The start-up and chain benches are the longest single runs, above the four
minutes that the plan sets for a transient run. The start-up bench must
reach the reset one frame after a start whose first reset waits for the
supply, and d_cosim cannot rerun its logic after a reset, so its starts
cannot be split over several runs. The chain bench must hold three whole
frames. Its run is bounded at 20 minutes in the configuration.

2 Whole sign-off run
====================

``signoff run signoff/asaph_sense.toml`` on commit 768b24d took 22 minutes
of wall time for its rows (four corners of every bench, 12 samples of each
mismatch bench), on 8 cores. The planted supply fault adds its own runs of
the supply bench. ``signoff run signoff/ota.toml`` (DRC, LVS, extraction and
the loop bench at four corners) takes about 16 s, and ``make layout`` 2 s.
``make test`` adds the netlists, the Tcl tests and the sequencer testbench,
under a minute in all. The whole CI run is therefore near 25 minutes on
8 cores against the 30 minutes aimed at, and about 90 minutes on 2 cores.
