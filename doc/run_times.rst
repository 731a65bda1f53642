..
   ----------------------------------------------------------------------------
   run_times.rst -- bench and sign-off run times
   ----------------------------------------------------------------------------

=====================
asaph-sense run times
=====================

1 Benches at tt
===============

Each bench below was run alone at tt with
``signoff sim signoff/asaph_sense.toml BENCH --corner tt`` on the schematic of
commit 77db41b, on an 8-core machine with nothing else running. ngspice runs
on one thread in every deck. The offset and psrr benches run 12 mismatch
samples, which signoff spreads over the cores; their time per sample is the
CPU time divided by 12.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Time at tt
   * - noise
     - .op, .ac and .noise at 1 MHz
     - 4 s
   * - stability
     - .op and eight .ac sweeps
     - 4 s
   * - settle
     - 8.6 us
     - 32 s
   * - demod
     - two runs of 13 us
     - 55 s
   * - selftest
     - 34.75 us
     - 90 s
   * - offset
     - 13 us per sample
     - 37 s per sample, 74 s for 12 on 8 cores
   * - psrr
     - 28 us per sample
     - 89 s per sample, 177 s for 12 on 8 cores
   * - supply
     - 13 us
     - 18 s
   * - startup
     - 430 us, four starts in one run
     - 315 s
   * - chain
     - 34 us with the sequencer in d_cosim
     - 62 s

The start-up bench is the longest single run, above the four minutes that
the plan sets for a transient run. It must reach the reset one frame after a
start whose first reset waits for the supply, and d_cosim cannot rerun its
logic after a reset, so its starts cannot be split over several runs.

2 Whole sign-off run
====================

``signoff run signoff/asaph_sense.toml`` on commit 77db41b, on the same
machine with nothing else running, took 8 min 35 s of wall time and 56 min
of CPU time: four corners of every bench, 12 samples of each mismatch bench
at tt, and one planted fault. ``make test`` adds the netlists, the Tcl tests
and the sequencer testbench, under a minute in all. The whole CI run is
therefore near 10 minutes on 8 cores against the 30 minutes aimed at, and
near 30 minutes on 2 cores.
