..
   ----------------------------------------------------------------------------
   design_review.rst -- review findings, fixes and the runs that cover them
   ----------------------------------------------------------------------------

=========================
asaph-sense design review
=========================

1 Findings on the plan
======================

The plan was reviewed before design work by reading and hand calculation.
The table below keeps each finding that held, the fix taken, and the bench,
figure or make target that covers it, with its result at tt on the schematic
from the sign-off run named in the README. Findings D1 to D7 are serious, M1
to M3 minor. A run not made yet is written as such, and its finding stays in
the list of open items.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 20 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - Gate tunnelling current of the input pair, 1 to 13 pA, flows through a
       100 GOhm bias resistor and lifts the input common mode by 0.1 to 1.3 V,
       so noise and margins are judged at a point the circuit never reaches.
     - serious
     - A noiseless 100 MOhm across each reset switch in the noise and
       stability benches.
     - noise and stability benches print cm_offset_mv and dm_offset_mv after
       the operating point and fail above 5 mV. The settle bench prints the
       input common mode 0.4 us after the reset opens (cm_high), for the
       comparison with a transient.
     - Operating point within 4.6 mV of VOCM at every corner, differential
       below 0.001 mV. The transient sits 27 mV (slow_cold) to 61 mV
       (fast_hot) below VOCM, from the reset switch injection, which the
       operating point leaves out. Noise and margins at that point are not
       run yet; listed.
   * - D2
     - With the reset closed, the state with SP, SN, OUTP and OUTN at VDD is
       stable (PMOS pair off). A supply ramp with the reset closed, or a
       first reset closing on high outputs, enters it.
     - serious
     - While RST_N is low PM is held high, the reset is open and the inputs
       are clamped to VOCM. The clamp closes at the start of every reset and
       opens inside it, so every reset, not only the first, starts from a
       known state.
     - startup bench, row startup (cm_error_mv).
     - See the results table of the README. Before the supply-good
       detector, a release 5 us into a 50 us ramp read 202 mV at the first
       reset, with VDD at 0.23 V.
   * - D3
     - The reset closing on the same clock edge as the carrier shorts
       Cfb * dVcm (17 fC) and leaves the inputs 50 to 70 mV high. A hold
       gate enabled from a falling-edge register leaves a runt pulse on PM.
     - serious
     - The reset closes at a falling clock edge inside a held-high PM and
       opens at the rising edge that ends the hold. Hold and every gate
       enable come from registers of the edge that leaves the gate output
       unchanged.
     - ``make logic-check`` (in CI): the sequencer testbench fails on any
       RST edge within 100 ns of a CAR edge and on any CAR pulse shorter than
       400 ns. The settle bench with 0 to 3 ns of extra CAR delay at
       slow_cold and fast_hot is not run yet.
     - PASS: 1696 cycles, 5 frames, 3390 level checks, 79 test runs.
   * - D4
     - With the reset closed the feedback factor is near 1 and the crossover
       doubles. A second pole near 52 MHz gives 38 degrees.
     - serious
     - Compensation for a feedback factor of 1 with the non-dominant pole
       above 1.7 times the gain-bandwidth, reset switches under 1 kOhm, and a
       nulling resistor of 2.2 kOhm.
     - stability bench, row pm_reset (lower of the differential and
       common-mode loops with the reset closed).
     - See the results table of the README.
   * - D5
     - With an even inverter count to the test plates the self-test reads
       -100 %. With an odd driver the reset leaves PM low and each rising PM
       edge lifts the input common mode by 0.19 V.
     - serious
     - Every phase is defined at PM. The driver is non-inverting and the test
       plates move in phase with PM.
     - selftest bench reads gain_pct with its sign. The demod bench prints
       cm_max_mv and cm_min_mv of the input common mode and fails outside
       VOCM - dVcm - 30 mV to VOCM + 30 mV.
     - +98.4 %. Input common mode from -74.7 to +1.6 mV about VOCM, the low
       figure a spike of about 1 ns at the PM edges.
   * - D6
     - The demodulator load current falls by 0.2 to 0.3 uA per side through
       each half period. With a plain first stage the output moves about
       90 uV at slow_cold, against a 0.1 % band of 54 uV.
     - serious
     - A1 * gm2 of at least 100 mS: a PMOS cascode under the input pair, with
       its gate following the tail node, and cascoded NMOS loads.
     - settle bench prints settle_ns and creep_uv (output change from 100 ns
       to the end of the half period). The stability bench prints the loop
       gain at 100 kHz (pm_signal_dc_db).
     - 48 ns at tt with 48 uV of creep (386 ns with the first amplifier),
       43 to 49 ns at the slow corners, 355 ns at fast_hot with 236 uV of
       creep. Loop gain at 100 kHz 39 to 45 dB. fast_hot unmet, listed.
   * - D7
     - 25 kOhm per side in the low-pass adds 33 nV/rtHz at baseband, 6.7
       zF/rtHz referred to the input, which the 1 MHz noise row cannot see.
     - serious
     - 12.5 kOhm and 40 pF, the same time constant.
     - The budget bench (sqrt(8kTR) * Cfb / Vc from the corner's own R and T)
       and a .noise run at 10 kHz on VOP - VON with the switches held are not
       built yet.
     - Not run; listed.
   * - M1
     - Default tolerances err by as much as the 0.1 % band, the 100 uV ripple
       limit and a 0.05 fF offset step.
     - minor
     - reltol of 1e-5 in the settle, demod, selftest, offset and psrr
       benches.
     - A rerun with reltol halved is not made yet.
     - Not run; listed.
   * - M2
     - The default Fourier grid folds the chopped sidebands onto 50 kHz and
       moves the ripple figure by 20 % or more.
     - minor
     - The tone is integrated as v * cos and v * sin over one whole period
       of 50 kHz by scripts/tone.tcl.
     - tests/tone.test, case tone-1.1: a 1 mV tone at 1.05 MHz chopped at
       1 MHz reads 2/pi mV within 1 %.
     - PASS.
   * - M3
     - Gate tunnelling charges the inputs upward at every temperature, about
       10.7 mV per frame at 13 pA, and entering self-test adds about 9 mV.
     - minor
     - Drift is budgeted at every corner and the input range keeps 30 mV of
       margin at both ends.
     - The project row input_leakage (noise bench, leak_pa at most 13 pA,
       PM high and low). The settle and selftest benches in cycle 255 of a
       frame at slow_cold are not run yet.
     - 43 pA at tt. Unmet, listed.

2 Findings of the second review
===============================

A second reading of the plan and the specification brought three more cases.
Each was checked against the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 18 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Reset with PM high, each PM edge moves both inputs by
       VDD * Cs / Ctot, so only VDD * (1 - Cs / Ctot) appears across the
       stators and the demodulated step reads about 84 %. The self-test sees
       the same loss, so no rescaling of Cfb mends both rows.
     - serious
     - Two 50 fF cap_cmim driven by an inverted copy of the carrier, one on
       each input, cancel the stators' common-mode charge. The input range of
       the amplifier is kept.
     - demod bench (row gain), chain bench (row chain_typical), selftest
       bench.
     - 98.4 %, 98.3 % and 98.4 %.
   * - R2
     - RST_N released 5 us into a 50 us ramp spends the only clamped reset
       with the supply near 0.15 V. Later resets close without the clamp
       on an amplifier of unknown state, and a figure taken at the first
       reset can pass by chance.
     - serious
     - The clamp closes at the start of every reset. The start-up bench also
       judges the first reset that ends with the supply settled, and reports
       the worse figure. A supply-good detector holds the sequencer in reset
       until VDD passes 0.86 to 1.02 V.
     - startup bench, figures early_mv and settled_mv.
     - At tt early_mv -2.9 mV with the first reset ending at VDD = 1.02 V,
       settled_mv -3.7 mV (202 mV before the detector).
   * - R3
     - No check covers the drift at the end of a 256-cycle frame. A check
       across 100 MOhm that fails above 5 mV lets 45 pA pass, which moves the
       inputs by 36 mV per frame, and no check has PM low.
     - serious
     - Leakage into each input is read with PM high and with PM low and held
       to 13 pA at every corner. The gain run with the inputs preset to their
       drift after a frame is not built yet.
     - Project row input_leakage (noise bench, leak_pa).
     - 43 pA with PM high and low alike. Unmet, listed.

3 Changes to the plan
=====================

The front end as built departs from the plan in four places. Each was worked
through a concrete case in the same way as the findings above.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Change
     - Case worked
     - Outcome
   * - Common-mode cancellation: an inverted carrier on two 50 fF cap_cmim
       in the driver cell
     - At the bcs capacitor corner the cancellation capacitors are 10 %
       small against the fixed 50 fF stators, which leaves a common-mode
       step of 1.32 V * 5 fF / 330 fF, about 20 mV, per PM edge. A mismatch
       of the two capacitors acts as a delta C with the inverted carrier, of
       about 0.09 fF sigma at the kit's 1 %/sqrt(um2). The added 50 fF per
       input raises Ctot, and so the input-referred noise, by about 15 %.
     - The input range rule of the plan is kept as it was. The offset row is
       met with the cancellation in place. The noise cost is part of the
       noise row, which is open.
   * - Two held cycles per reset, with the clamp on for the first
     - PM is held high for cycles 0 and 1 of each frame, the reset closes in
       cycle 0 with the clamp on, the clamp opens at the start of cycle 1 and
       the reset opens at the start of cycle 2. The demodulator is held for
       three cycles of 256, and the self-test counts the held PM pulse as one
       of its sixteen.
     - Every reset, not only the first after RST_N, starts from inputs at
       VOCM. The sequencer testbench checks every edge of this pattern.
   * - CMO and CMI ports on the amplifier
     - The front end ties them with a wire. Only the stability bench breaks
       them.
     - No change to the circuit.
   * - Supply-good detector (por) and the POR_N input of the sequencer
     - The detector's rising threshold is 0.86 V at fast_hot and 1.02 V at
       slow_hot, below the 1.08 V minimum supply, with 35 to 46 mV of
       hysteresis. A dip below the falling threshold restarts the sequencer
       with a clamped reset. With IBIAS missing, PORN stays low. It draws
       about 7 uA.
     - The start-up row is judged with the detector in place.
