..
   ----------------------------------------------------------------------------
   run_times.rst -- bench and sign-off run times
   ----------------------------------------------------------------------------

=====================
asaph-sense run times
=====================

1 Whole CI run
==============

``.ci/run`` with an empty HOME on a clean clone of commit cf7e701, whose
circuits and benches are those of d01eac7, took 228 minutes of CPU time
(13603 s user, 88 s system) and 35 minutes of wall time on an 8-core
machine with no other simulation running, and gave the same figures. That
is above the 200 minutes that the project allows; the same simulations
took 192 and 196 minutes in the two runs below.

``.ci/run`` with an empty HOME on clean clones of commits 2ba436a and
d01eac7, whose circuits are those of bf040f2 and whose benches differ from
it only in the detector bench's checks and in comments, took 192 minutes
(11424 s user, 75 s system) and 196 minutes (11709 s user, 78 s system) of
CPU time and 30 and 31 minutes of wall time on an 8-core machine with no
other simulation running, and gave the same figures as the run on 83c8d43.
The clone of d01eac7 stood where the locked limits are not beside it, so
its ``signoff run`` compared no lock.

``.ci/run`` with an empty HOME on a clean clone of commit 83c8d43, whose
circuits and benches are those of bf040f2, took 183 minutes of CPU time
(10918 s user, 72 s system) and 29 minutes of wall time on an 8-core
machine with no other simulation running, and gave the same figures.

``.ci/run`` with an empty HOME on a clean clone of commit 258edd6, whose
circuits and benches are those of bf040f2, took 204 minutes of CPU time
(12178 s user, 83 s system) and 32 minutes of wall time on an 8-core
machine with no other simulation running. That is above the 200 minutes
that the project allows. The summed wall times of the benches, read from
the times of their run folders' files, were 3 to 32 % above those of the
run on bf040f2 below, which did the same simulations (all but the noise
bench, 21 s against 23 s), so the machine ran slower; the detector bench
took 449 s of the sum against 341 s in that run. On a machine of 2 cores this run would take about
102 minutes of wall time, worked from its CPU time and not run.

``.ci/run`` with an empty HOME on a clean clone of commit bf040f2 took 177
minutes of CPU time, user and system together, read by ``/usr/bin/time``
around the whole run (10555 s user, 69 s system), and 28 minutes of wall
time on an 8-core machine on which up to two other ngspice processes ran
beside it for its first minutes. That commit added the detector bench,
whose 324 runs took 408 s of CPU time when run alone (``signoff sim`` at
the four corners with its mismatch samples), and a fourth planted fault.
On a machine of 2 cores the run would take about half its CPU time in wall
time, about 89 minutes, within the 120 minutes allowed; this was worked
from the CPU time and not run.

Earlier runs: ``.ci/run`` on a clean clone of commit 1a8a42b took 151
minutes of CPU time, user and system together, read by ``/usr/bin/time``
around the whole run (9035 s user, 27 s system), and 31 minutes of wall
time on an 8-core machine on which two other jobs ran up to four ngspice
processes beside it. The runs on clean clones of commits 203ccc1 and
c45e9fa, whose circuits are those of 1a8a42b and whose benches differ only
by breakpoints on edges slower than 5 ns (commit 4d01a19), which no CI
run uses, took 158 minutes each (9449 and 9427 s user, 30 and 28 s system) and 25
minutes of wall time, and gave the same figures. A run with breakpoints on
every edge and the demodulator change of design notes 10.12 took 198
minutes (design notes 10.9). The same run on a clean clone of commit 6e03856, whose
circuits and benches are those of a4f7039, took 174 minutes of CPU time
(10368 s user, 56 s system) and 27 minutes of wall time with no other
simulation running, against 140 minutes of CPU time before the rows at two
duty cycles and two stator values were added. The CPU time holds under the
200 minutes that the project allows in every run but those on 258edd6 and
cf7e701.
The run
covers ``make all`` (netlists, layout, sequencer, model and the routed
sequencer), the Tcl tests, the sequencer testbenches, ``signoff run`` on
``signoff/asaph_sense.toml`` with its four planted faults and ``signoff
run`` on ``signoff/ota.toml``.

2 Benches
=========

The table below gives each bench's runs in the sign-off run on a4f7039 and
the sum of their wall times. The machine was shared, so each wall time is
about twice the CPU time that the run itself took: the sum over every run
was 20218 s against 11159 s of CPU time for the whole CI run. ngspice runs on one
thread in every deck, and the amplifier core is its extracted layout in
every bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Runs
     - Wall time, sum (s)
   * - demod
     - two runs of 33 us, nominal, two duty cycles and two stator values
     - 20
     - 7118
   * - chain
     - 86 us with the sequencer in d_cosim, four frames of 24 cycles
     - 4
     - 2596
   * - startup
     - 245 us, five starts in one run
     - 4
     - 2315
   * - psrr
     - 28 us per sample
     - 12
     - 2006
   * - selftest
     - two runs of 33 us
     - 4
     - 1670
   * - model
     - block decks, the model, and the demodulator deck again
     - 4
     - 1357
   * - offset
     - 13 us per sample
     - 12
     - 920
   * - settle
     - one reset and the run to the delta C step and after it
     - 4
     - 913
   * - logic
     - block decks, the model and the sequencer testbenches
     - 4
     - 706
   * - supply
     - 13 us
     - 4
     - 238
   * - range
     - two runs of 6.6 us at slow_cold
     - 1
     - 172
   * - stability, noise, budget, margins, flow
     - operating points, .ac and .noise, and the flow's reports
     - 20
     - 207

The planted faults rerun the self-test bench at four corners, the logic
bench and the supply bench at tt: 400 s of wall time in that run.

3 Where the time went
=====================

The rows at CLK duty 45 and 55 % and with the stators 15 % off nominal add
16 demodulator runs, so the demodulator bench is a third of the whole. To
make room, each transient bench's tolerances were set from runs at both
settings (asaph-sense design notes 10.7): the offset bench runs at
reltol 1e-4 and a 10 ns step limit, the supply-ripple bench at 1e-4 and
5 ns, the start-up and supply benches at a 10 ns step limit, and the
demodulator and self-test benches at 1e-4 and 10 ns over 33 us. The model
bench runs the demodulator deck again for its transistor step, which a
later change could take from the demodulator bench itself.
