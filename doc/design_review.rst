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
     - Operating point from -1.1 to +4.5 mV of VOCM over the corners. With
       the smaller reset switches of F3 the transient one cycle after a reset
       sits within 2.2 mV (slow_cold) and 11.6 mV (fast_hot) of it. Noise and
       stability decks moved onto the transient point by a DC current on
       each input read 9.13 and 8.70 zF/rtHz against 9.13 and 8.68, with
       margins moved by less than 0.1 deg (one-off decks on the schematic).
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
       400 ns. The settle bench with 0 and 3 ns of extra CAR delay at
       slow_cold and fast_hot (one-off runs on the schematic).
     - PASS at the 24-cycle frame and at 32. With 3 ns of CAR delay
       settle_ns read 26.34 ns (slow_cold) and 31.79 ns (fast_hot) against
       26.34 and 31.87 ns, and the input common mode stayed below
       VOCM + 10 mV. 1 and 2 ns were not run.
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
     - The budget bench prints rc_zf, sqrt(8kTR) * Cfb / Vc from the corner's
       own R and T, and baseband_nv, the demodulator cell's share of a .noise
       run at 10 kHz on VOP - VON with the switches held in one phase.
     - 3.39 zF/rtHz at tt and 4.77 at slow_hot; .noise 20.4 nV/rtHz at tt
       against 20.4 for sqrt(8kTR) (budget bench, commit 9f0f81b).
   * - M1
     - Default tolerances err by as much as the 0.1 % band, the 100 uV ripple
       limit and a 0.05 fF offset step.
     - minor
     - reltol of 1e-5 in the settle, demod, selftest, offset and psrr
       benches.
     - The settle bench at fast_hot, and the offset and psrr benches at tt,
       rerun with reltol halved (one-off runs).
     - settle_ns moved from 31.868 to 31.897 ns. With reltol halved, the
       offset and psrr benches (12 samples at tt, extracted core) read
       -0.4504 fF and 19.947 uV at 3 sigma, against -0.4503 fF and
       19.947 uV in the sign-off run.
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
       PM high and low). The self-test bench at slow_cold with TEST entered
       just after a reset and read over the last two cycles of a frame
       (one-off run on the landed amplifier's schematic). The settle bench
       at slow_cold run to 24.6 us, the end of a 24-cycle frame, with the
       delta C step at 22.5 us (one-off run, extracted core).
     - Leakage 15 pA at tt, 58 pA at fast_hot on the extracted amplifier,
       unmet and listed. Self-test 98.38 % at the frame's end against
       98.32 % at the bench's own place. Settling 25.82 ns on the edge after
       the late step, against 25.80 ns on the bench's own run.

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
       to 13 pA at every corner. The project row frame_drift holds the drift
       over one whole frame to 10 mV at every corner.
     - Project rows input_leakage (noise bench, leak_pa) and frame_drift
       (chain bench, drift_mv). The demodulator bench at fast_hot with the
       inputs preset 11.4 and 15.1 mV above their post-reset level (one-off
       run on the schematic).
     - Leakage 15 to 58 pA (unmet, listed). Drift 0.26 to 3.7 mV per frame
       (met). The preset runs read 96.16 % and 96.18 % against 96.07 %.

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
   * - Two held cycles per reset, the clamp in the first and the reset in
       the second half of the second, 24 cycles a frame
     - PM is held high for cycles 0 and 1 of each frame. The clamp holds
       cycle 0, the reset closes at the falling edge in cycle 1 and opens at
       the start of cycle 2, so the clamp and the reset never overlap and the
       reset is closed 0.5 us a frame. This departs from rule 5 of the plan,
       under which the reset closed with the clamp on: the amplifier in unity
       gain then fought the clamp through its reference (F2, and finding C4
       below). The demodulator is held for three cycles of 24.
     - Every reset starts from inputs at VOCM, and the amplifier never closes
       its loop onto a clamped input. Any frame of 8 cycles or more keeps the
       reset duty within 1/16. The sequencer testbench checks every edge of
       this pattern and fails if RST and CLP are ever high together.
   * - Folded-cascode first stage with a PMOS second stage
     - The plan's first stage stacks the pair, a PMOS cascode, an NMOS
       cascode and the loads under the tail (F1). The pair now drains into
       NMOS sinks, NMOS cascodes carry the signal to FP and FN, long PMOS
       sources load them, and the second stage is a PMOS common source with
       NMOS sinks. Two 38 fF cap_cmim cross-coupled from each input to the
       opposite fold node cancel the pair's Miller capacitance.
     - Smallest first-stage margin 67 mV at slow_hot, settling 25 to 29 ns,
       supply current 0.464 mA at tt. The neutralisation adds about 7 % to
       the noise.
   * - Clamp level VCL
     - The bias cell carries a second copy of VOCM (VCL), to which the clamp
       and the reset middle nodes tie. It draws 3.3 uA.
     - VOCM, the CMFB reference, no longer moves with the clamp.
   * - CMO and CMI ports on the amplifier
     - The front end ties them with a wire. Only the stability bench breaks
       them.
     - No change to the circuit.
   * - Supply-good detector (por) and the POR_N input of the sequencer
     - The rising threshold is a PMOS source-gate voltage at a copy of
       IBIAS, at the density where it has no temperature coefficient: 0.85
       to 0.99 V over the corners, at most 1.041 V at mean + 3 sigma of 40
       samples with 11 uA, below the 1.08 V minimum supply, with 37 to
       43 mV of hysteresis. A dip below the falling threshold restarts the
       sequencer with a clamped reset. With IBIAS missing, PORN stays low.
       It draws 4.9 uA at tt.
     - Rows supply_good_threshold, supply_good_low_supply and
       supply_good_no_bias on the detector bench, and the start-up row with
       the detector in place. The first detector's threshold followed IBIAS
       and the resistor corner, 1.086 V at mean + 3 sigma at slow_hot
       (design notes 3.9).

4 Review of the first landing
=============================

The first front end was run again at fast_hot and slow_cold with its inner
nodes written out, the kit's lv devices were measured alone, and its benches
were read by a reviewer who had no part in them. Each finding below holds a
failing case of that landing, and each result is from the sign-off run named
in the README unless it says otherwise. Rows judged on the extracted
amplifier core say so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - F1
     - At fast_hot FP sat at the second stage's Vgs (0.32 V), 80 mV above
       the NMOS cascode's source. Settling took 355 ns.
     - serious
     - Folded-cascode first stage with a PMOS second stage (design notes
       1.12).
     - Rows settling, first_stage_margin and first_stage_margin_reset
       (margins bench, 50 mV beyond vdss).
     - Fixed. Settling 25 to 29 ns. Smallest margin 67 mV (slow_hot), reset
       open and closed, extracted core.
   * - F2
     - While clamped, the amplifier pulled VOCM from 0.323 to 0.156 V at
       fast_hot.
     - moderate
     - The clamp and the reset middle nodes take VCL, and the clamp and the
       reset no longer overlap (design notes 2.6).
     - settle and startup benches print vocm_min_mv.
     - Fixed. VOCM stays above 323 mV through the settle bench's reset at
       every corner. The startup bench's lowest, 291 mV at fast_hot, falls
       in the early start with the supply at 0.99 V.
   * - F3
     - The reset left the inputs 27 to 61 mV below VOCM.
     - serious
     - Reset switches of 1/0.13 um (design notes 2.5).
     - Project row reset_common_mode (settle.cm_high_mv within 20 mV).
     - Fixed. -8.5 to +2.4 mV.
   * - F4
     - Gate leakage of 43 to 145 pA lifted the inputs 25 to 84 mV over a
       256-cycle frame.
     - serious
     - FRAME parameter of the sequencer, 24 cycles; narrower pair; smaller
       injection (design notes 3.6).
     - Project row frame_drift (chain bench, whole frames, at most 10 mV).
       input_leakage kept as it was.
     - Fixed. Drift 0.26 to 3.7 mV per frame. input_leakage 4.7 to 58 pA,
       still open and listed.
   * - F5
     - No PMOS pair reaches 5 zF/rtHz against the 305 fF beside it.
     - serious
     - Noise broken down by contributor at tt and slow_hot, everything but
       the pair under 20 %, pair sized against the node (design notes 1.20).
     - noise bench prints pair_pct beside in_zf.
     - Still open (listed). 8.6 to 11.7 zF/rtHz, extracted core, with the
       pair at 83 to 84 % of the noise power.
   * - F6
     - Offset read -0.44 fF at 3 sigma against 0.5 fF.
     - moderate
     - The largest contributor is the mismatch of the two 50 fF
       cancellation capacitors. Each is now a series pair of 100 and
       103 fF whose middle node is tied to VCL while the clamp or the reset
       is closed (design notes 2.7).
     - Row offset.
     - Closed. -0.157 to +0.140 fF at 3 sigma of 12 samples (-0.45 to
       +0.35 before), noise 0.3 % higher.
   * - F7
     - rppd vmax warnings in the supply-good detector at fast_hot.
     - minor
     - Every rppd body is on VSS. The warnings come from divergent Newton
       iterates before gmin stepping (design notes 4.15).
     - startup bench log.
     - Fixed for the startup bench, whose logs carry none at tt and
       fast_hot. The stability bench still prints them while its operating
       point converges.
   * - F8
     - The settle bench judged only a quiet edge, 48 ns, while the first
       edge after the demodulator starts took 169 ns.
     - serious
     - Worst over every edge from the reset's release to the end, with a
       delta C step in the run.
     - Row settling.
     - Fixed. The worst edge is the one after the step at every corner,
       25 to 29 ns.
   * - F9
     - The input range of the specification was shown nowhere, and the
       demodulator bench's guard judged 1 ns spikes.
     - serious
     - Range bench at slow_cold with the cancellation held still. The
       demodulator bench judges the settled level of each half period
       (design notes 4.16).
     - Project row input_range (range.range_margin_mv, at least 0 mV at
       slow_cold).
     - Fixed. 55.2 mV at slow_cold through the full step. Settled input
       common mode -26.6 to +16.2 mV about VOCM on the demodulator bench.
   * - F10
     - The sequencer's outputs were at full supply from the first instant,
       and the all-high case was never started with the reset closed.
     - serious
     - Sequencer outputs through the kit's sg13g2_buf_1 on VDD. Starts with
       the reset closed and all four nodes high, and with the 1 us ramp
       and RST_N released before its end (design notes 3.7).
     - Row startup.
     - Fixed. 1.0 to 5.3 mV, the all-high start locked 852 mV high at tt
       until its first clamp.
   * - minor
     - The stability bench checked no low-frequency phase and no reset
       operating point. The self-test and demodulator benches read different
       places in the frame, and nothing printed Ctest.
     - minor
     - Phase at 10 Hz checked (0 deg for the differential loops, 0 or
       -180 deg for the common-mode loops, design notes 1.19); operating
       point checked with the reset closed; both benches read 11 to 13 us;
       selftest prints ctest_ff.
     - stability, selftest and demod benches.
     - Fixed. Ctest 4.50 (fast_hot) to 5.46 fF (slow_cold). The self-test
       reads 1.8 points above the demodulated step at fast_hot (design notes
       4.18).

5 Review of the change
======================

The change to the first stage and the reset was reviewed before it was
designed, by a reviewer who had no part in it and read only the
specification, the plan and the proposed change. The reviewer worked by
hand and with decks of single kit devices. The proposal was a first stage
without NMOS cascodes, long NMOS loads, a kept PMOS cascode, smaller reset
switches, a copy of VOCM for the clamp and a frame set from the leakage.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 16 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - At the low end of the input range the tracking bias of the PMOS
       cascode needs a gate below VSS, and the pair falls into triode
       (Vsd 85 to 101 mV against vdss of 121 to 163 mV).
     - serious
     - No PMOS cascode: the first stage is folded.
     - Row input_range, range bench at slow_cold.
     - 55.2 mV through the full step.
   * - C2
     - Long NMOS loads at 97 uA give only 34 to 53 kOhm, so A1 * gm2 is 36
       to 67 mS and the output creeps 53 to 109 uV.
     - serious
     - Folded cascode with cascoded PMOS loads, and neutralisation of the
       pair.
     - Row settling.
     - 25 to 29 ns, creep at most 50 uV (fast_hot).
   * - C3
     - By a two-pole hand model, reset switches of 7 to 15 kOhm cut
       pm_reset to 34 to 42 deg.
     - serious
     - None: the hand model left out that Cfb bypasses the switch at high
       frequency. Finding wrong.
     - Row pm_reset with the 1/0.13 um switches.
     - 50 to 66 deg, extracted core.
   * - C4
     - A clamp onto a 3.9 uA copy of VOCM cannot pull an all-high amplifier
       with the reset closed out of its lock.
     - moderate
     - The clamp holds cycle 0 with the reset open, and the reset closes
       half a cycle after the clamp opens.
     - Row startup, the all-high start with the reset closed.
     - Recovered at the next clamped reset at every corner.
   * - C5
     - The frame window rested on two inconsistent capacitances and a reset
       closure of 1.5 us.
     - moderate
     - The common-mode capacitance was measured (325 fF per input), the
       reset closure is 0.5 us, and the frame is 24 cycles.
     - Row frame_drift.
     - 0.26 to 3.7 mV per frame.
   * - C6
     - With FP at the second stage's Vgs, the NMOS loads would carry 27 to
       30 % of the noise power.
     - moderate
     - The folded stage gives its sinks and loads long channels.
     - noise bench, pair_pct.
     - Pair 83 to 84 % of the noise power, the sinks 14 %, the loads 2 %.

6 Review of the second and third landings
=========================================

The signed-off front end was run again from a clean clone with the bench
sensor's stators off nominal, the clock's duty off 50 % and the chain's
filtered output written out over whole frames. Each finding below holds a
failing case of that landing. Results are from the sign-off run named in
the README, on the schematic with the amplifier core extracted, unless they
say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - G1
     - The gain moved 2 points for each point of CLK duty (118.97 % at
       40 %, 79.07 % at 60 %), because the reset stored the inputs with PM
       high.
     - serious
     - PM and the inverted carrier are parked at VDD/2 while the
       demodulator holds, so the reset stores them at the middle of their
       swing (design notes 10.1).
     - Row gain_duty, demod bench at 45 and 55 % duty, every corner.
     - Fixed. 97.92 to 100.86 % at 45 and 55 %, within 0.05 point of 50 % at every corner; 98.63 and 98.77 % at 40 and 60 % at tt (``make inputs`` on a4f7039).
   * - G2
     - With the stators 10 % below nominal the demod bench stopped on its
       30 mV common-mode guard at slow_cold, and 10 % above it read
       96.12 % at fast_hot with the inputs 45 mV below VOCM.
     - serious
     - The park of G1 halves the inputs' excursion for a given
       cancellation error, since the inputs now move both ways about their
       reset level. A first cut of a servo on the inverted carrier's swing
       was simulated and not taken, because its first frame starts off
       centre (design notes 10.6). The plates were then grown to 52.6 fF,
       which centres the window of stators 15 % off and the cap corner on
       each corner's reset level (design notes 10.11). A second first cut
       of the servo settled within four periods but still started the
       first frame off centre (design notes 10.6).
     - Rows gain_stators, input_cm_stators_high and input_cm_stators_low,
       stators 15 % below and above nominal, every corner.
     - Still open (listed as cancellation_loop). The rows of the 50 fF front end are met: gain 95.93 to 102.83 %, settled input common mode +23.08 to -28.28 mV (-31.55 mV before the plates grew). The cancellation does not follow the stators, so the 200 fF variant still misses them (G3).
   * - G3
     - The 200 fF variant missed gain and chain at fast_hot (93.60 and
       93.62 %).
     - serious
     - Needs the cancellation of G2.
     - make variant.
     - Open, and wider: the whole variant run on the circuits of a4f7039
       misses gain at fast_hot (93.46 %), the stator, held-value and input
       common-mode rows there, and input_range at slow_cold (-42.84 mV),
       since the park lifts the inputs by half the uncancelled step.
   * - G4
     - The whole CI run took 140 minutes of CPU time, too much for a
       second configuration or a 2-core machine.
     - moderate
     - Tolerances of the longer transient benches set from runs at both
       settings (design notes 10.7).
     - CPU time of the whole ``.ci/run``, in the run times.
     - Open again. With the detector bench the whole CI run took 177 to 228 minutes of CPU time in six runs of the same simulations on bf040f2 to cf7e701, the machine's speed moving, against 200 (151 on 1a8a42b, 174 on 6e03856); 28 to 35 minutes of wall time on 8 cores (run times).
   * - G5
     - Over whole frames, holds included, the chain's step read 101.16 % at
       fast_hot against the bench's 97.52 %, because the low-pass held the
       peak of 21 mV of carrier ripple.
     - serious
     - The gain rows are judged on whole-frame averages. With the park of
       G1 the amplifier output is symmetric about its reset level, so the
       ripple that the low-pass carries falls to under 0.4 mV (design notes
       10.5).
     - Rows gain and chain on whole frames, row held_value.
     - Fixed. Gain 97.97 to 100.83 %, chain 97.58 to 100.72 % over whole frames; held value 0.16 to 0.48 % of full scale; ripple 0.11 to 0.41 mV.

7 Review of the cancellation and duty change
============================================

The change to the cancellation was reviewed before it was designed, by a
reviewer who had no part in it and read only the specification, the plan,
the proposal and this review. The proposal was an input common-mode loop,
an auxiliary amplifier that senses the inputs' common mode and moves the
output common-mode reference, together with a mid-supply park of PM for the
duty cycle and whole-frame judging. The reviewer worked with hand models
and decks of the landed cells.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A continuous input common-mode loop with a time constant near 40 ns
       leaves a tail after each carrier edge that breaks the 100 ns
       settling row (103 to 170 ns by the reviewer's model).
     - serious
     - A continuous loop is not used. A loop, if built, would add a
       feed-forward square wave to the reference, switched with the
       carrier, with its levels learned by a slow servo.
     - Row settling.
     - Loop not built; settling 25.3 to 29.6 ns with the park.
   * - R2
     - The outer loop takes about 18 deg from the common-mode and reset
       loops' phase margin.
     - serious
     - As R1.
     - Rows pm_cmfb and pm_reset_cm.
     - Loop not built; margins as signed off.
   * - R3
     - The test plates were not parked, so the self-test would follow the
       duty cycle as the gain did (112.9, 103 and 93 % at 45, 50 and 55 %
       by the model).
     - serious
     - An enabled test plate is parked at VDD/2 with PM, a disabled plate
       rests at VSS, and the plates take turns frame by frame (design notes
       10.2).
     - selftest bench at 45 and 55 % duty, tt.
     - 99.195 and 99.194 % at tt.
   * - R4
     - The sensing pair of an input common-mode amplifier would carry
       14.5 mV of offset at 3 sigma.
     - moderate
     - Loop not built.
     - None.
     - Open with G2.
   * - R5
     - At slow_cold with the stators 15 % low, the output common-mode swing
       that the loop needs takes the CMFB tail out of saturation.
     - moderate
     - Loop not built.
     - None.
     - Open with G2.
   * - R6
     - For the 200 fF sensor the loop would need 348 mV of output
       common-mode swing.
     - moderate
     - Loop not built.
     - None.
     - Open with G3.
   * - R7
     - A loop reference tied to VOCM would drag the clamp's level.
     - minor
     - Loop not built.
     - None.
     - Open with G2.
   * - R8
     - The amplifier's offset stored at the reset becomes a square wave at
       the carrier after the park, so the held value moves by up to
       0.67 mV at 3 sigma and the offset row takes a duty-dependent part.
     - minor
     - None needed: the offset row holds the whole-frame effect.
     - Rows offset and held_value.
     - Offset 0.195 fF at 3 sigma against 0.5 fF; held value at most 0.48 %.
   * - R9
     - DEN rises at the edge where CAR rises at the end of the hold, so a
       NAND or NOR stage that sees DEN before the buffered carrier puts a
       runt on PM.
     - minor
     - DEN is delayed inside the driver by a slow inverter and a buffer
       (design notes 10.4).
     - Driver alone at five MOS corners; settle bench.
     - PM dips at most 3 mV; no runt.
   * - R10
     - The rows at two duty cycles and two stator values add CPU time.
     - minor
     - The transient benches were made cheaper (G4).
     - CPU time of the whole CI run.
     - 177 to 228 minutes of CPU time for the whole CI runs on bf040f2 to cf7e701 (G4).

The reviewer also worked through the noise of the common-mode path, the
gate leakage at the inputs, the settling of VMID after the hold (a dip of
0.15 V recovering with 0.22 us), the charge at the hold's edges, the duty
claim, supply ripple and start-up, and found no fault there.
