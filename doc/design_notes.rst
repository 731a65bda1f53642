..
   ----------------------------------------------------------------------------
   design_notes.rst -- design failures met, with cause and fix
   ----------------------------------------------------------------------------

========================
asaph-sense design notes
========================

Each note below is a failure met while the first-cut front end was built,
with its cause and the fix taken. Every figure is from the schematic, at tt
unless a corner is named. Most come from the project's own benches, run with
``signoff sim`` on the state of the design at that change. The single-device
noise of 1.1, the input range of 1.8, the switch and mirror figures of 2.2 to
2.4 and the detector figures of 3.4 and 3.5 come from single-cell decks that
were not kept in the project. The figures of the design as it stands are
those of the sign-off run named in the README. Notes marked open have no fix
yet and stand in the list of open items. Notes 1.12 onward, 2.5 onward, 3.6
onward, 4.12 onward and section 5 were met while the corners were closed and
the amplifier core was drawn. Their figures come from ``signoff sim`` on the
bench and corner named, on the schematic unless the extracted layout is
named. Section 6 was met while the worked noise budget was built, and its
figures come from the budget bench at tt with the extracted core.

1 Amplifier
===========

1.1 Input-referred noise three times the allocation
---------------------------------------------------

The first amplifier (PMOS pair 48/0.25 um at 68 uA each) read 16.7 nV/rtHz
differential at 1 MHz and 8.4 zF/rtHz on the noise bench. The kit's lv PMOS
has its flicker corner above 1 MHz: one device of that size reads 8.1 nV/rtHz
at 1 MHz on its own, against 4.4 nV/rtHz for an NMOS of the same size and
current. The pair was made wider and shorter (96/0.18 um at 97 uA), which
gave 7.8 zF/rtHz. The pair's input capacitance then rises faster than its
noise falls, and a sweep of width and length at up to 100 uA per device
found no PMOS pair below about 6.6 zF/rtHz at tt for the pair alone. The
attempts on the folded-cascode amplifier are in 1.20. Open.

1.2 Settling held up by the demodulator load
--------------------------------------------

With a plain cascoded-load first stage the product A1 * gm2 was about
50 mS. The current into the 12.5 kOhm and 40 pF low-pass changes through each
half period, and the output crept by 260 uV between 100 ns and the end of the
half period, against a 0.1 % band of 60 uV, so settling took 386 ns. A PMOS
cascode was placed under the input pair, with its gate taken from a diode on
the tail node so that the pair keeps its drain-source voltage as the input
common mode moves, and the NMOS loads were made 2 um long. Settling at tt
is now 48 ns.

1.3 Common-mode loop with 16 degrees of margin
----------------------------------------------

After that change the common-mode loop crossed at 49 MHz with 16 degrees of
margin, and the reset configuration had 6 degrees. About 84 um2 of 2 um long
gate (the CMFB loads and their diode) sat on a diode of 0.25 mS, which put a
pole near the crossover. The loads and the diode were shortened to 0.8 um at
the same ratio. The loop now has 70 degrees at tt, and the reset
configuration at least 47 degrees at every corner.

1.4 Reset loop at fast_hot
--------------------------

The differential reset loop (feedback factor near 1, crossover 150 MHz) had
43 degrees at fast_hot. The nulling resistor was raised from about
1.4 kOhm to 2.2 kOhm, which moves the zero into the left half plane and adds
phase there. The margin is now 60 degrees.

1.5 Output common mode off by 20 mV across corners
--------------------------------------------------

The load mirrors copied poorly at different drain voltages and the CMFB had
too little of the load current under its control. The diodes were cascoded
and about 80 % of the load current was put under the CMFB. A smaller CMFB
share was tried for loop margin and moved the common mode by 24 mV, so it was
dropped.

1.6 Gate leakage of the input pair
----------------------------------

The wide pair draws 43 pA of gate tunnelling current into each input at tt
and 141 pA at fast_hot, with PM high or low alike. The drift budget allows
13 pA, about 10 mV over a 256-cycle frame. Leakage grows with gate area, so it
pulls against 1.1. The pair of the folded-cascode amplifier (64/0.18 um)
draws 15 pA at tt and 58 pA at fast_hot (noise bench, extracted layout),
and the frame is now 24 cycles (3.6). The drift that the leakage causes is
held by the row frame_drift, which is met.

Two narrower pairs were then run on the schematic of the amplifier
(``signoff sim signoff/asaph_sense.toml noise --corner tt,fast_hot
--schematic``, pair width changed in a scratch copy). The schematic reads
more leakage than the extraction for the landed pair, so the three are
compared on the schematic.

.. list-table::
   :header-rows: 1

   * - Pair (um)
     - Leakage tt (pA)
     - Leakage fast_hot (pA)
     - Noise tt (zF/rtHz)
     - Noise fast_hot (zF/rtHz)
   * - 64/0.18 (landed)
     - 19.9
     - 82.2
     - 8.82
     - 8.68
   * - 32/0.18
     - 13.2
     - 52.7
     - 10.82
     - 10.33
   * - 16/0.18
     - 9.2
     - 35.6
     - 14.41
     - 13.47

Quartering the gate area took off only 57 % of the leakage at fast_hot,
because the junctions of the reset and clamp switches on each input leak
too at 85 C, while the noise rose by 63 %. No pair meets 13 pA at fast_hot
and the noise row together, so the row is out of reach with the specified
lv PMOS pair. It stays listed with the landed figure.

1.7 Cascode headroom at fast_hot
--------------------------------

At fast_hot the first stage's output FP, set by the gate-source voltage of
the second-stage device, sat about 60 mV above the cascode source, so the
NMOS cascodes had 63 mV across them. The loop gain at 100 kHz fell from 43
to 30 dB, the demodulated step read 94.9 % and settling took 424 ns. The
second stage now runs denser devices at 78 uA, which lifts FP to 0.32 V at
fast_hot, and the cascodes run at half their former current density. The
loop gain at fast_hot is 39 dB and the step reads 96.1 %. Settling at
fast_hot still takes 355 ns, with the output creeping 236 uV: the reset
leaves the inputs about 60 mV below VOCM there, the inputs dip a further
60 mV at the PM edges, and the tail node, at about 0.55 V, leaves too little
room for the pair, its cascode and the loads. Fixed by the folded first
stage of 1.12.

1.8 Input pair at the bottom of its range
-----------------------------------------

At slow_cold the input pair sat 13 mV short of saturation at VOCM, because
the device that sinks the cascode-gate bias was itself in triode. A shorter
diode for the cascode gate keeps the pair saturated from VOCM - 0.08 V to
VOCM + 0.03 V. At VOCM - 0.23 V the pair is still 70 mV short of
saturation. Since the common-mode cancellation keeps the inputs within about
0.1 V of VOCM, the full range of the plan's rule 3 is not used in operation,
but it is not held either. The folded first stage keeps at least 50 mV
beyond saturation through the whole uncancelled step at slow_cold (range
bench, 1.12).

1.9 Trials that were dropped
----------------------------

Tying the input pair's bulk to VDD raised the tail by 0.1 V at fast_hot but
added about 70 pA of gate leakage. A larger fixed share of the load current
let the stability bench's reset operating point settle in the all-high
state. Narrower second-stage devices cost CMFB margin. Each was undone.

1.10 Outputs stuck at 0 V
-------------------------

With the cascoded first stage, the CMFB-driven loads could not sink the
input pair's current, and both outputs sat at 0 V. The CMFB loads were made
wider and the fixed loads smaller.

1.11 Cascode noise
------------------

The first PMOS cascode under the input pair added about 15 nV/rtHz at the
output, because the pair was left with only 77 mV between drain and source.
A longer, narrower diode for the cascode gate and a cascode with its bulk on
its own source gave the pair its headroom back.

1.12 Telescopic first stage out of headroom
-------------------------------------------

Four stacked devices at vdss + 50 mV (pair, PMOS cascode, NMOS cascode,
NMOS load) need about 0.76 V under a tail that sits near 0.72 V at
fast_hot, where single devices read a vdss of 0.14 to 0.16 V. Deleting the
NMOS cascode alone left the loaded gain at a third of the 100 mS needed
(creep 132 uV at tt and 360 uV at fast_hot, settling 297 and 401 ns), and a
PMOS pair with no cascode has an intrinsic gain of only 55 to 83. The first
stage is now folded: the pair drains into NMOS sinks at about 0.3 V, an NMOS
cascode lifts the signal to FP, and long PMOS sources load it. FP sits at
VDD less the VSG of a PMOS second stage, no longer at the fold level. The
smallest first-stage margin is 67 mV (slow_hot) to 109 mV (tt) on the
margins bench, and the worst edge settles in 26 to 32 ns.

1.13 Fold node starved
----------------------

With the landed cascode bias (MN11 0.8/2 um) the fold node sat at 0.24 V at
slow_cold and the fixed sink MN1 was 3 mV into triode at tt. MN11 was made
3.5 um long, which lifts DP by about 60 mV.

1.14 Output creep from the pair's gate-drain capacitance
--------------------------------------------------------

The first folded cut settled in 40 to 52 ns on a quiet edge, but the first
edge after a 5 fF to -5 fF step took 134 ns at tt, and the output crept
56 uV at fast_hot. The fold node swings 6 to 15 times the input, so the
Miller part of the pair's gate-drain capacitance cut the feedback factor at
250 kHz from about 0.3 to 0.10 to 0.13. Two cross-coupled cap_cmim of 38 fF
(SP to DN, SN to DP) now cancel that capacitance. The closed-loop output
resistance fell from 27 to 14 Ohm at tt.

1.15 Noise cost of the neutralisation
-------------------------------------

The neutralisation capacitors add to the input node and raise the noise
figure, from 7.68 to 8.24 zF/rtHz at tt with 38 fF and to 8.50 with 54 fF
(pair 96/0.18 um at 76 uA). They were kept, since the settling row binds and
the noise row is out of reach with this pair either way.

1.16 Common-mode pole at CMO
----------------------------

CMFB sinks of 8/2 um, tried for lower flicker noise, put a pole on CMO and
took pm_cmfb to 46 deg and pm_reset to 37 deg at tt. The CMFB sinks are
1 um long, and the fixed sinks carry the long-channel share.

1.17 CMFB sinks in triode
-------------------------

With the CMFB sinks at 4/1 um the CMFB needed CMI at 0.6 V, MN3 was 28 mV
into triode and the output common mode sat 61 mV below VOCM. The sinks were
widened to 8/1 um and more of the current moved to the fixed share.

1.18 Output common mode against the 5 mV checks
-----------------------------------------------

With the reset open, the pair's gate current flows through the benches'
100 MOhm and lifted the inputs by up to 11 mV at fast_hot with a 96/0.18 um
pair (110 pA). The pair was narrowed to 64/0.18 um, the CMFB pair widened to
12/0.3 um and the CMFB diode trimmed to 4.67/1 um. The amplify operating
point now reads -1.1 to +4.5 mV from VOCM over the corners on the extracted
layout, so the 5 mV check has little margin at slow_cold. With the reset
closed the reading is the amplifier's own output common-mode error, -5.3 mV
at fast_hot on the extracted layout. That check is held to 20 mV, the limit
that the start-up row puts on the same error. A CMFB with more gain is the
fix for the next cut.

1.19 Common-mode return ratio starting at -180 deg
--------------------------------------------------

Broken at CMO and CMI, the common-mode return ratio reads -180 deg at 10 Hz
and stays near it through the band (-165 deg at 100 kHz, -126 deg at 1 MHz
at tt), on the landed amplifier as on this one. With the CMFB open, the
output common mode returns to the inputs, moves the tail, and the tail
current drives FP and FN in common mode with a gain well above 1, so the
path without the CMFB is itself a positive loop. The return ratio of 28 dB
at -180 deg then encircles -1 once, as a stable loop with one open-loop
right-half-plane pole must, and 180 deg plus the phase at the crossover
remains its margin. The stability bench accepts 0 or -180 deg at 10 Hz for
the common-mode loops only. A reversed CMFB still fails, because it rails
the output common mode and the operating-point check stops the bench.

1.20 Noise attempts
-------------------

Each attempt below was run on the noise bench at tt, and at slow_hot where
given. The pair current is per device.

.. list-table::
   :header-rows: 1
   :widths: 44 16 8 12 12

   * - Attempt
     - Pair (um)
     - uA
     - tt (zF/rtHz)
     - slow_hot
   * - landed telescopic stage
     - 96/0.18
     - 97
     - 8.01
     - 10.48
   * - first fold, sinks 12/1, loads 20/2
     - 96/0.18
     - 45
     - 8.78
     -
   * - sinks 6/2, loads 10/4
     - 96/0.18
     - 45
     - 8.08
     -
   * - pair current raised
     - 96/0.18
     - 65
     - 7.59
     -
   * - wider pair
     - 128/0.18
     - 65
     - 7.51
     -
   * - narrower pair
     - 64/0.18
     - 65
     - 8.01
     -
   * - longer pair
     - 96/0.25
     - 65
     - 7.85
     -
   * - CMFB sinks 8/1 (pole of 1.16)
     - 96/0.18
     - 65
     - 7.99
     - 10.51
   * - shorter pair
     - 128/0.13
     - 65
     - 8.04
     - 10.52
   * - loads 6/2 at 17 uA
     - 96/0.18
     - 77
     - 7.68
     - 10.07
   * - and 38 fF neutralisation
     - 96/0.18
     - 77
     - 8.24
     - 10.87
   * - final: 38 fF, narrower pair (1.18)
     - 64/0.18
     - 76
     - 8.82
     - 11.68

In the final amplifier the pair carries 84 % of the output noise power at tt
and slow_hot. The rest is the fold sinks (MN3 and MN4 7.8 %, MN1 and MN2
6.1 %), the loads MP3 and MP4 (2.4 %) and below 0.1 % for everything else.
In each pair device flicker noise is about 74 % of the power, channel
thermal noise 19 % and induced gate noise 5 %. The best pair for noise
(128/0.18 um) draws twice the gate current of the final one, which the
operating-point checks of 1.18 and the frame drift of 3.6 could not carry.

2 Feedback, driver and demodulator
==================================

2.1 Input common-mode step removing part of the signal
------------------------------------------------------

Reset with PM high, each falling PM edge moved both inputs down by
VDD * Cs / Ctot, so only part of the carrier appeared across the stators and
the gain fell by the factor 1 - Cs / Ctot, about 16 %. The driver now carries
an inverted copy of the carrier onto two 50 fF cap_cmim, one on each input,
which cancels the common-mode charge of the stators. The demodulated 5 fF
step reads 98.4 % of Vc * delta C / Cfb.

2.2 Reset switch leakage
------------------------

A single NMOS reset switch leaked 26 pA into the input at fast_hot with
0.2 V across it. It was replaced by two switches in series whose middle node
is held at VOCM while the reset is open, which leaks 1.5 pA.

2.3 Dummy switches
------------------

Half-size dummy switches against the reset injection drew 537 pA of gate
current at fast_hot while on, and brought the injection step only from 31 to
21 mV. They were left out, since the injection is common mode and cancels
between the two sides.

2.4 Bias mirror ratio
---------------------

The NMOS mirror of the bias cell copied 16 % high at 0.7 V of drain voltage
through channel-length modulation. The reference and output devices are
sized 6:5 to compensate, which holds near the typical supply only.

2.5 Reset injection below VOCM
------------------------------

The 8/0.2 um reset switches, sized for the plan's 1 kOhm, dumped their
channel charge onto the inputs at release and left them 27 mV (slow_cold)
to 61 mV (fast_hot) below VOCM. The reset settles through R * Ctot in a
window of 0.5 us, so nothing needs 1 kOhm. Switches of 1/0.13 um leave the
inputs -14 mV (fast_hot), -8 mV (tt) and -2 mV (slow_cold) from VOCM on the
landed amplifier (settle bench), and pm_reset stays at 49 to 72 deg.

2.6 Clamp dragging VOCM
-----------------------

The clamp tied the inputs to VOCM while the closed reset tied them to the
outputs, so the amplifier in unity gain fought the clamp through VOCM, the
CMFB reference, which fell to 154 mV at fast_hot (settle bench). The clamp
and the reset middle nodes now take their own copy of VOCM (VCL, from the
bias cell), and the sequencer closes the reset half a cycle after the clamp
opens, so the two never overlap. VOCM stays above 323 mV through every
reset at fast_hot (startup bench).

2.7 Offset from the cancellation capacitors
-------------------------------------------

With the mismatch of the two 50 fF cancellation capacitors switched off
(mm_ok = 0), the offset of two samples fell from about 0.1 fF to 0.0002 fF
(offset bench, tt): those capacitors are the whole offset. The kit's
1 %/sqrt(um2) on 33 um2 gives each 0.087 fF sigma, 0.12 fF for the pair,
which the plan's offset allocation left out. Each plate was made two 100 fF
devices in series, which halves the mismatch (12 samples: 3 sigma from
-0.09 to +0.14 fF against +-0.44 fF). The middle node then needs a DC path.
An NMOS held off at zero VGS put 46 % of the output noise power on the plate
at fast_hot (11.7 zF/rtHz), two stacked 4 um devices still 24 %, and an NMOS
with its gate 0.33 V below its source left the operating point unsolvable at
slow_cold. The single 50 fF plates were kept.

The third attempt keeps the series pair and gives its middle node a switched
path instead of a permanent one. Each plate is 100 fF on the input in series
with 103 fF on PMB, the extra 3 fF making up for the middle node's wiring and
switch junction, so the plate still cancels one stator. A 0.3/0.13 um NMOS
ties each middle node to VCL whenever the clamp or the reset is closed (a
NOR of CLP and RST in the driver). The reset, with PM high, sets the node
at VCL every frame. Open, the switch has its gate 0.33 V below VCL, so it
and its junction draw too little current to move the node or add noise
within a frame. The clamp closes it at time zero, so every transient bench
starts from a defined node. The operating point with both switches open
(noise bench) now solves at every corner, the middle node resting at 0.14 V
at slow_cold.

The table below compares the single plates with the series pairs. The
single-plate offset is from the sign-off run named in the README and its
noise from ``signoff sim`` on commit ddab066. The series-pair figures come
from ``signoff sim`` on commit 8af7c23, with the amplifier core extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - Single 50 fF plates
     - Series pairs, switched middle node
   * - offset, 3 sigma of 12 samples at tt (fF)
     - -0.450 to +0.352
     - -0.157 to +0.140
   * - offset sigma (fF)
     - 0.134
     - 0.050
   * - noise at tt (zF/rtHz)
     - 8.821
     - 8.847
   * - noise at slow_hot (zF/rtHz)
     - 11.695
     - 11.730
   * - noise at fast_hot (zF/rtHz)
     - 8.676
     - 8.700

The noise rises by 0.3 % at every corner. With the series pairs the other
rows stay met: input range 56.8 mV at slow_cold, pm_reset 48.9 deg, the
demodulated step 97.5 %, settling 29.9 ns and the reset common mode
-9.0 mV at fast_hot, start-up 5.5 mV (fast_hot) and 4.6 mV (slow_cold),
and the whole chain 98.96 % at tt with a frame drift of 0.85 mV (the last
two after the bench fix of 4.21). The series pairs were kept, in the 200 fF
variant too (400 fF on the input, 403 fF on PMB), whose noise at tt reads
14.87 zF/rtHz against 14.84 with single plates. Its offset was not run
again.

2.8 Supply current at fast devices and high supply
--------------------------------------------------

The supply bench read 0.508 mA at ff, 1.32 V and 85 C with slow passives
(``make crossings``), against 0.464 mA at tt. A breakdown of the current by
cell and device at those two corners (a deck that was not kept, with the
amplifier's schematic) put 94 % of it in the amplifier, whose branches all
copy IB, and IB rose from 9.87 uA at tt to 10.54 uA. The 6:5 ratio of 2.4
offsets the output conductance of MIB at one drain voltage only, while the
drain of MIB sits one PMOS gate-source voltage below VDD (0.55 V at
slow_cold, 0.92 V at fast_hot). The amplifier's own mirrors add 2.7 % more
between the same corners, in the drawn core.

MIB is now cascoded in the bias cell. The cascode gate comes from two
stacked diodes fed with 1 uA from PREF, one at the density of MREF and one
at half the density of MIBC, so MIB sits within 20 mV of the drain voltage
of MREF and at least 70 mV beyond saturation at every corner, and MIBC has
at least 79 mV. MIB is 0.95 of MREF. IB is then 9.4 uA at tt and 9.3 to
9.5 uA at the sign-off corners and the crossings (bias cell with the
amplifier's IB diode, a deck that was not kept). The project row
supply_current_corners now holds 0.5 mA at every corner.

The table below gives the worst figure of each row that the change could
move, before it (the sign-off run named in the README) and after it
(``signoff sim`` on commit ddab066, amplifier core extracted). Supply
current after the change is the worst of the four sign-off corners and the
three crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - supply current (mA)
     - 0.508, fast_hot_slow_rc
     - 0.465, fast_hot_slow_rc
   * - supply current at tt (mA)
     - 0.464
     - 0.446
   * - noise (zF/rtHz)
     - 11.70, slow_hot
     - 11.70, slow_hot
   * - pm_signal (deg)
     - 91.2, fast_hot
     - 89.8, fast_hot
   * - pm_cmfb (deg)
     - 61.4, fast_hot
     - 60.3, fast_hot
   * - pm_reset (deg)
     - 50.1, fast_hot
     - 49.1, fast_hot
   * - first_stage_margin (mV)
     - 67.1, slow_hot
     - 65.7, slow_hot
   * - input_range (mV)
     - 55.2, slow_cold
     - 56.7, slow_cold
   * - settling (ns)
     - 29.5, slow_hot
     - 29.8, fast_hot
   * - gain (%)
     - 97.5, fast_hot
     - 97.5, fast_hot
   * - reset_common_mode (mV)
     - -8.5, fast_hot
     - -8.7, fast_hot
   * - startup (mV)
     - 5.3, fast_hot
     - 5.5, fast_hot

The noise budget bench reads at most 0.73 % from .noise (fast_hot) after
the change.

2.8 Test plates crossed (planted fault)
---------------------------------------

The planted fault testcap_plates_crossed labels the two test capacitors
with each other's input, as happens when one half of the cell is copied
from the other. Run on a patched copy at tt, the self-test bench read
ctest_ff = 2.4e-7 and a step of -29.6 mV, so gain_pct fell to -2.0e9 % and
the self_test row failed (``signoff sim signoff/asaph_sense.toml selftest
--corner tt``). The model bench on the same copy stopped on its own Ctest
figure, printing that TDP couples 6.4e-7 fF into SP and 4.978 fF into SN
(``signoff sim signoff/asaph_sense.toml model --corner tt``), so the fault
moves the model's ctest_ff from 4.978 fF to nothing and the bench refuses
to run the model with it. The sign-off run's fault entry holds the
self_test row.

3 Sequencer and start-up
========================

3.1 Reset unseen at time zero
-----------------------------

d_cosim presets every input to 0 before the Verilog processes start, so a
RST_N held low from time zero gave no falling edge and the outputs stayed
low until the first clock edge. The wrapper passes RST_N high for its first
nanosecond, so the logic sees the edge at once.

3.2 Output hazards at reset assertion
-------------------------------------

RST gated by the hold register raced the hold setting against the arming
register clearing, and the test drives could pulse while CAR rose and an
enable cleared. RST takes its own window register, which clears in reset,
and the test drives are also gated by the synchronised reset.

3.3 First reset with the supply still low
-----------------------------------------

With RST_N released 5 us into a 50 us supply ramp, the first reset ended
with VDD at 0.23 V and the output common mode 202 mV from VOCM, against
20 mV. The next reset, one frame later, read -3.7 mV, as every other start
did, so the clamp at every reset recovered the amplifier, but the first
reset must wait for the supply. A supply-good detector (por) now holds the
sequencer in its reset state through a second reset input, POR_N, until VDD
passes its threshold, at first 0.86 to 1.02 V depending on the corner (3.9
gives the detector that replaced it). The early start's first reset then
ended with VDD at 1.02 V and read -2.9 mV at tt.

3.4 Supply-good detector reading good at 0.5 V
----------------------------------------------

The first detector compared a divider tap of VDD with VOCM. VOCM collapses at
low supply, so the detector read good at about 0.5 V. The reference is now a
drop of 0.29 V below VDD, made by a current from the IBIAS mirror in an rppd
resistor, so that any bias present at low supply reads bad, and a missing
bias leaves PORN low.

3.5 Supply-good output following VDD
------------------------------------

At low supply the comparator's output node was pulled low by a bias-only
sink while its PMOS devices were still off, and PORN followed VDD up. The
pull-down now runs in series with the bias sink, and a capacitor ties the
node to VDD so that it follows a fast ramp.

3.6 Frame drift
---------------

With the frame at 24 cycles and the reset closed for 1.5 cycles, the chain
bench read a drift of 11.4 mV per frame at fast_hot against 10 mV: the reset
left the inputs about 60 mV below VOCM, where the landed pair leaks about
170 pA, on about 325 fF of common-mode capacitance per input (a 4.9 fC charge
step moved it by 15.1 mV). No frame length met both the drift and the 1/16
reset duty. The smaller reset injection of 2.5, the narrower pair of 1.18 and
a reset that is closed for half a cycle only (2.6), which lets any frame of
8 cycles or more meet the duty, close it at 24 cycles. The figures at every
corner are in the sign-off run named in the README.

3.7 Preset start under d_cosim
------------------------------

The start with the reset closed and the clamp open needs the sequencer's
flops in cycle 1 of a frame at time 0, but d_cosim drives every input low
when Icarus starts, which resets the flops at once. A wrapper module
(tb/sequencer_preset.sv) holds both reset inputs high until the preset is in
place and then hands them over. d_cosim warns once of an output scheduled
19 ps in the past at 20 ps, when the preset reaches the pins. RST reads VDD
and CLP 0 V from 0.1 us on, and the outputs stay 852 mV above VOCM at tt
until the clamp closes (startup bench).

3.8 Start-up figure taken on the switch injection
-------------------------------------------------

With the sequencer's outputs through kit buffers, RST falls in tens of
picoseconds and the reset switches open two inverter delays later. The
output common mode read at the RST crossing landed on the opening switches'
injection and read -27.5 mV for two starts at tt whose waveforms matched the
others to 0.01 mV. The figure is now the mean over the last 100 ns before
each reset opens.

3.9 Supply-good threshold under mismatch
----------------------------------------

The detector compared a divider tap at 0.70 VDD with a reference 0.29 V
below VDD, made by one sixth of IBIAS in an rppd resistor. Its rising
threshold was IBIAS times that resistance over 0.30, so it followed the
resistor corner and IBIAS in full, and the comparator's offset came through
3.3 times. On the detector bench (por, ``signoff sim`` at the four sign-off
corners with 40 mismatch samples, on commit 3acbd84) slow_hot read a mean
of 1.011 V with a sigma of 25.0 mV, so 1.086 V at mean + 3 sigma against
the lowest supply of 1.08 V, and slow_cold 1.082 V. At 11 uA slow_hot read
1.207 V, and 19 of its 80 samples at 10 and 11 uA left PORN low with VDD
held at 1.08 V. The nominal threshold ran from 0.787 V (ss devices with
bcs passives at -20 C) to 1.016 V (slow_hot).

The reference is now the source-gate voltage of one PMOS, MDET (5/10 um),
with (1 - k) VDD across its gate from the divider; the supply is good once
it carries more than the IBIAS copy in MDETS. At that current density its
VSG has no temperature coefficient, so the threshold VSG / (1 - k) follows
the device corner, and IBIAS by about 25 mV a microampere through VSG's
square law, with no resistor in the reference. Offsets come through 1.44
times. On the same bench the mean + 3 sigma reads 0.952, 1.014, 1.016 and
0.872 V at tt, slow_cold, slow_hot and fast_hot with 10 uA, and 0.974,
1.035, 1.041 and 0.897 V with 11 uA, with sigmas of 8.4 to 9.4 mV, and
every sample's PORN is high at 1.08 V. The start-up bench's worst start is
unchanged at each sign-off corner (5.47 mV at fast_hot).

The first cut of this detector, MDET 4/10 um with the tap at 0.296 VDD,
read 0.963 V at tt and 1.019 and 1.036 V at slow_cold and slow_hot: at that
density VSG still rose with temperature. MDET at 5/10 um is at the
zero-coefficient density (0.970 and 0.974 V at slow_cold and slow_hot with
the same tap), and the tap was moved to 0.308 VDD to centre the corners.
A 4/4 um MDETS, to halve the mirror's spread, cut the sigma at slow_hot to
5.4 mV but moved the nominal threshold there to 1.098 V, since the longer
copy no longer matches the 2/2 um fingers of the bias cell's MREF, so it
was not taken. On the previous detector 2 of the 320 sampled runs stopped
with "timestep too small" at node IBIAS on the down-ramp (tt at 11 uA,
fast_hot at 10 uA), which no run of the new detector has done.

The bench reads the rising threshold at the last upward crossing of half
of VDD on the up-ramp, and fails a run whose PORN is not high at the top of
the ramp, so a glitch of PORN at low supply cannot stand for the threshold;
every run of the sign-off set gave the same figures as with the first
crossing.

At the crossing slow_cold_fast_rc the start-up bench read 26.1 mV on commit
3acbd84, with the early start's first reset opening at 0.853 V. With the new
detector the same bench stopped there with "timestep too small" at 185.3 us,
while the amplifier's output common mode swung by about 0.4 V at VDD 0.67 V
with the sequencer held in reset. Rerun with a 5 ns step limit, which the
bench does not use, it read 2.19 mV, the first reset opening at 1.079 V.

4 Benches
=========

4.1 Moving sensor read 12 % high
--------------------------------

The first moving sensor put delta C into behavioural sources with
I = ddt(C * V). The chain bench read the 5 fF step at 112.4 % where the
demodulator bench, with fixed capacitors, read 98.4 %. The moving part is now
a 1 fF capacitor whose far plate is driven to 0.5 * delta C times the stator
voltage, which reads 98.3 %.

4.2 ddt() across reruns
-----------------------

After alter, the ddt() sources kept their old result, so both demodulator
runs read zero. After reset, the next transient overflowed. Benches that run
their circuit twice use the fixed sensor, with delta C as a parameter set by
alterparam before reset.

4.3 Behavioural capacitors
--------------------------

Capacitors with C given as an expression of a node voltage took the
demodulator bench from one minute to more than 17 CPU minutes. They were
replaced as in 4.2.

4.4 alterparam and reset
------------------------

ngspice applies at reset only the alterparam changes made since the last
reset, so the stability bench's reset configuration was lost when the next
run set its probe parameters. The bench now changes the probes and the reset
level with alter, which needs no reset.

4.5 Common-mode loop not reachable from the outputs
---------------------------------------------------

The CMFB senses the amplifier's own output nodes, so a probe between the
amplifier outputs and the feedback network saw only the weak common-mode
path through Cfb and the input pair, about -36 dB at every frequency. The
amplifier cell brings the CMFB output (CMO) and the gate of the loads that it
drives (CMI) out as two ports, which the front end ties and the stability
bench breaks.

4.6 Noise input lost its AC value
---------------------------------

The noise bench first took the carrier source as the nominal .noise input.
Setting its DC value with alter, for the leakage reading with PM low, removed
its AC value and the .noise run stopped. A separate nominal source serves as
the input.

4.7 Icarus cannot run twice
---------------------------

After a reset, d_cosim reports that the VVP simulation has already run and
leaves the sequencer with no ports. The start-up bench therefore runs its
four starts in one transient, switching the supply off between them. The
detector of 3.3 delays the early start's first reset by about 35 us, so the
run was lengthened to 430 us to reach the reset one frame later.

4.8 Netlists from the wrong kit
-------------------------------

With PDK set to another kit in the environment, xschem loaded that kit's
settings and wrote every device as missing, while the netlist still held its
.subckt line. The Makefile sets the kit itself and refuses a netlist with a
missing device.

4.9 Plot names in the noise bench
---------------------------------

After the second operating point, for the leakage with PM low, ngspice
numbered the later .ac and .noise plots differently, and the bench's fixed
plot names found nothing. The bench now keeps each plot's name as the plot
is made.

4.10 Probe node not saved
-------------------------

The self-test bench measured its Ctest probe on a node missing from its save
list, so the measure failed. The node was added to the list.

4.11 Start-up resets counted by order
-------------------------------------

The start-up bench first took the n-th falling edge of RST as the n-th
start's reset, so a missing or added reset would have moved every later
figure onto another start. Each start's reset is now looked for in that
start's own window. The chain bench likewise fails when its first reset
opens after 12 us, or when a reset or a demodulator hold falls inside its
level windows.

4.12 Drift read as 45 mV
------------------------

The first drift figure took the input common mode just before the next
reset and read 44.8 mV at tt, because the clamp, which closes half a cycle
earlier, had already pulled the inputs back to VOCM. The end of the frame is
now read 20 ns before the clamp closes, with PM low at both ends, and the
difference is scaled to the whole floating time.

4.13 Chain step low over a whole frame
--------------------------------------

With each level averaged over a whole frame, the chain read 96.7 % at tt
against 98.4 % from two-period windows. Each reset sets the amplifier
output to zero with PM high, so the low-pass was frozen by the hold at the
foot of its ripple whenever delta C had changed since the previous reset,
and took five cycles to return. delta C now steps while the second frame's
reset is closed and the third frame is judged, so its reset leaves the
output where the previous one did.

4.14 Conditions that were never tested
--------------------------------------

In an ngspice ``if``, a vector named through a variable in braces (such as
``{$start}_close``) is not substituted. ngspice warns and takes the branch as
false, so a failed measure would have passed. Each such vector is copied
with ``let`` before the test.

4.15 Resistor vmax warnings
---------------------------

The kit's rppd model warns that V(i1,c) exceeds vmax 336 times in the
stability bench at fast_hot, from all nine rppd of the front end. Every
warning falls in the failed Newton iterations before gmin stepping. The
model's vmax is 9.9e9 V, and a single rppd with its body on VSS warns only
near 1e10 V, so the warnings come from divergent iterates, not from a body
bias. Every rppd body is on VSS, the kit symbol's own default. The start-up
log carries none at tt or fast_hot.

4.16 Common-mode guard on a 1 ns spike
--------------------------------------

Once the reset no longer left the inputs low, the demodulator bench's guard
read the input common mode 39.8 mV above VOCM at tt, from the spike of about
1 ns that each PM edge puts on the inputs, and voided the run. The guard
took the extreme over the run, so it judged the spike and not the level the
amplifier holds. It now reads the settled level of every half period, 20 ns
before the next edge, against the range of the plan's rule 3. The range
bench covers the full uncancelled step.

4.17 Device names lost in the extraction
----------------------------------------

The extracted amplifier is flat and renumbered finger by finger, so the
benches that read devices by name (saturation margins, the pair's noise
share, the range bench) could not run on it. scripts/first_stage.tcl finds
the first-stage devices (drain or source on TAIL, DP, DN, FP or FN, dummies
left out) and the input pair (gate on SP or SN) in the netlist that signoff
simulates. The margins and range benches are command benches built on it,
and the noise bench reads its noise plot through it. On the schematic the
figures equal the name-based ones (108.6 mV, 82.7 % and 66.2 mV at tt).
The schematic's internal nets had to be named for this, since xschem wrote
them as net1 to net14.

4.18 Self-test above the demodulated step at fast_hot
-----------------------------------------------------

The self-test bench reads its levels over the same cycles after the reset as
the demodulator bench. At fast_hot the two still differ: 98.2 % against
96.1 % with the landed amplifier, and 99.3 % against 97.5 % with the
folded amplifier's extracted core, while at tt they agree within 0.2 point. The measured
Ctest is 4.98 fF at tt, 4.50 fF at fast_hot and 5.46 fF at slow_cold, and
drift at the end of a frame moves the demodulated step by less than
0.1 point. Open, both rows are met.

4.19 Chain step outside the shorter reset
-----------------------------------------

Once the reset closed for half a cycle only (2.6), the chain bench stopped
with "the delta C step does not fall inside the second frame's reset" at tt
and fast_hot: the step at 33.7 to 33.9 us now came before the reset closed
at 34.0 us, and the run ended on the fourth reset it measures. The step
moved to 34.1 to 34.3 us, inside the reset, and the run to 83 us. The
bench's own checks caught the slip, so no figure was taken from it.

4.20 Margin line split in the command-bench log
-----------------------------------------------

The margins and range benches read one line per device from ngspice's log.
An ngspice note on stderr landed in the middle of an echoed margin line,
because stdout was block-buffered into the same log, and the script reported
a device without a margin. ngspice now runs line-buffered. The script also
refuses a margin that is not a decimal number, since Tcl's number test
accepts nan.

4.21 Clamp read as unmeasured at a few nanovolts
------------------------------------------------

Once CLP also drove the NOR gate of the middle-node switches (2.7), the
chain bench stopped at tt with "the controls at the delta C step were not
measured". CLP read -5.6 nV at the step, through the gate coupling of the
new load, and the check took any negative value for the -1 that a failed
read keeps. The start-up bench made the same test on its preset RST and
CLP and stopped at slow_cold, where CLP read -56 nV. Both benches now take
only a value below -0.5 V as a failed read. No figure was taken from the
two stopped runs.

4.22 Core loop bench without the sensor's stator size
-----------------------------------------------------

The bench sensor took its stator size from a parameter (sensor_stator) when
the 200 fF variant came, and only the front end's configuration set it. The
drawn core's own configuration did not, so its loop bench stopped at every
corner with "Expression err: sensor_stator" and the core's sign-off failed
in CI. That configuration now includes the 50 fF stator size too. Its loop
bench also loaded the inputs with one 50 fF cancellation capacitor, where
the driver now has two in series (100 fF and 103 fF, 50.7 fF) with a middle
node that floats in the signal phase. The bench now carries the pair, and
pm_signal_drawn read 96.0 deg at tt (``signoff sim signoff/ota.toml
ota_loop --corner tt``, commit 07f72dd).

5 Layout
========

5.1 Stale cells
---------------

The kit's generators draw into whatever the loaded cell holds, and
``load -force`` reads an existing .mag. A second run drew every device over
the first one's (1031 Cnt.j, 456 Cnt.f and 2278 CntB.a1 violations). The
script deletes the cells of an earlier run before it generates.

5.2 Implant spacing at the guard ring
-------------------------------------

With gate contacts on top only, the generator puts the guard ring 0.40 um
below the diffusion, inside the 0.30 um that pSD must keep around a gate
(159 pSD.i, 24 pSD.j). The ring is moved 0.23 um further out.

5.3 Pair gate pads
------------------

With the generator's gate vias, the 34 gate pads of the input pair broke
M1.b and M2.d. Each unit's two gate pads are now joined in Metal1 with one
Via1 in the middle.

5.4 Notches and shorts at risers
--------------------------------

Risers placed between two gate via pads left 18 M2.b notches, a moved CMI
riser merged NBIAS into CMI, and the drain riser of the CMFB cascode fell
onto the pair's DP riser, which merged DP with CMO and DN with CMR. Risers
now sit on finger centres or inner drain strips.

5.5 Input shorted to the opposite drain
---------------------------------------

With the neutralisation capacitors centred on the pair, the Metal5 pad of
the SP via stack overlapped the bottom plate of CNP, so LVS found SP on DN.
The capacitors sit 1.4 um below the pair's centre.

5.6 TopMetal1 and open fingers
------------------------------

TopMetal1 strips started at the TopVia1 centre (10 TV1.d, 7 TM1.a, 5 TM1.b,
1 MIM.e), and the CMFB pairs' second drain strip had no Metal2 bar, so LVS
saw an extra device. Strips now span 0.82 um past each via, and every drain
strip has its bar.

5.7 Resistors missing from LVS
------------------------------

Magic's GDS leaves out EXTBlock over rppd, so LVS found no resistor.
layout/extblock.py adds it as Magic's own output rule draws it.

5.8 All-high operating point of the loop bench
----------------------------------------------

Without help the loop bench of the drawn amplifier settles at slow_hot in
the state where inputs and outputs sit near VDD (715 mV above VOCM), the
lock-up that the clamp prevents in the front end. The bench sets a nodeset
near the clamped state (FP and FN at 0.68 V, CMO at 0.43 V), which only
chooses where the solver starts, and every corner then passes the
operating-point check.

6 Noise budget
==============

6.1 One input capacitance for every source
------------------------------------------

The first worked budget referred every source through one input
capacitance, with the fold nodes swinging by the fold gain, and it counted
the pair's gate-drain capacitance both at face value and with its Miller
factor. It read 3.6 % below .noise at tt, with the pair and both sinks 3.8 to
4.5 % low and the loads 5.6 % high. A test current into DP and then into FP of
the extracted core (a deck that was not kept) showed DP still for the first
and swinging 2.63 times the input for the second, because the pair cancels
a fold-node current before it reaches the cascode. The budget now works the
input capacitance twice, with the fold nodes still (438 fF) for fold-node
sources and with them moved (396 fF) for first-stage output sources, and it
reads 0.6 % above .noise.

6.2 Cascode noise three times too high
--------------------------------------

The cascodes were first worked as the share of their noise current that the
fold node's other conductances take, 0.30 zF/rtHz against 0.11 on the .noise
plot. A cascode's noise leaves its source node and enters its drain node, so
the pair cancels the two parts through the two input capacitances of 6.1 and
they mostly cancel. The budget takes abs(Ctot,A / k - Ctot) and reads
0.107 zF/rtHz against 0.107.

6.3 Baseband noise read with the amplifier's own flicker noise
--------------------------------------------------------------

The .noise run at 10 kHz on VOP - VON with the demodulator held in one phase
read 366 nV/rtHz at tt, against 20.4 nV/rtHz for sqrt(8kTR) of the low-pass
resistors. With the switches static the amplifier's own noise at 10 kHz,
mostly the pair's flicker noise, passes to the output, while in operation
the demodulator moves it to 1 MHz. The baseband figure is now the
demodulator cell's share of that run (20.4 nV/rtHz at tt), and the whole
density is printed apart as static_nv.

6.4 Device reads that fail without a word
-----------------------------------------

In ngspice, a ``let`` or ``print`` of ``@device[parameter]`` with an unknown
parameter or device prints nothing and leaves no vector, so a loop over the
devices would have echoed the previous device's value. The budget bench
unsets every quantity before each device's reads, and the script refuses a
device line with an empty or non-numeric field.

7 Model
=======

The notes below were met while the real-number model and its bench were
built. Their figures come from ``signoff sim signoff/asaph_sense.toml model``
at the corner named, with the amplifier core extracted, except those of 7.2,
which come from the loop deck run alone in ngspice on the header and
netlist that signoff wrote for tt.

7.1 Static gain above one at slow_cold
--------------------------------------

The first model bench took the amplifier's gain from its own 5 fF step, as
the T / (1 + T) that makes the step equal dC * dPM / Cfb, and turned it into
a loop gain. At slow_cold the step read 1.3 % above that ideal, which no
finite loop gain gives, and the bench stopped. The cancellation capacitors
are cap_cmim, 10 % larger at the worst-speed corner, while the bench
sensor's stators are fixed, so each PM fall leaves a common-mode charge
that lifts both inputs by 13.7 mV, and the stators see 1.093 V rather than
the 1.080 V of PM. The model now moves its inputs' common mode by cm_ratio
times each PM step, read in the same run, and the amplifier block counts
the stators' charge against that swing. The corrected step still read
0.01 % above its ideal, a share that the Cfb probe and the plateau readings
cannot resolve. The loop gain is therefore measured on its own with Tian's
probes, and the step against its ideal is only printed, as amp_step_pct.

7.2 Loop gain below its plateau at low frequency
------------------------------------------------

With the 100 MOhm bias of the noise bench in place, Tian's probes read the
loop gain at 10 Hz with a feedback factor near one, because the resistor
and not Cfb then closes the loop. A 1e12 H choke in series with each bias
resistor leaves the operating point as it was and opens the resistor in
the AC run. The gain then falls again below a few hundred hertz, with its
phase leading by up to 70 degrees (58.8 dB at 100 Hz against 68.1 dB on the
plateau at tt), so the inputs still see a resistive path that was not
traced. The model takes the gain where its phase falls through zero, on the
plateau between that corner and the dominant pole (2.2 kHz at tt).

7.3 PM low through the first reset in the model
-----------------------------------------------

The driver model first set PM low at time zero and waited for CAR to move.
A testbench that declares CAR high sets it before that process waits, so PM
stayed low through the reset and its first fall was lost. The 5 fF step
came out nearly the same, since the demodulator takes the difference of
the two PM levels, but the reset then referred the charge to PM low. The
driver now takes its first level from CAR as it stands.

8 Sequencer testbenches and flow
================================

The notes below were met while the sequencer's bench around the model, its
reset test and its OpenROAD flow were built. The logic figures come from
``tclsh scripts/logic.tcl bench`` and the timing figures from
``tclsh scripts/flow.tcl bench`` on the routed block of ``make flow``.

8.1 Self-test level read on the ripple
--------------------------------------

The demodulator's low-pass leaves a ripple at the carrier of about the
demodulated level itself. With stand-in model parameters (Vc 0.6 V, Ctest
5 fF, Cfb 100 fF, a 1 us low-pass), a TDP run read 7.8 mV just after a PM
rise against Vc * Ctest / Cfb of 30 mV. The bench now takes the mean of
VOP - VON just after the last falling and rising PM edges, which read
29.7 mV, and judges only runs whose last falling edge had the demodulator
running. A run that ends on the first pulse after a reset holds a ripple
extreme, because DEN falls on a PM edge.

8.2 Carrier outputs failing hold by the clock uncertainty
---------------------------------------------------------

CAR and DEM follow CLK through one gate and reach their pins 0.47 ns after
the edge at the fast corner. With 0.5 ns of clock uncertainty on hold as
well as setup, both read -0.03 ns of hold slack. The uncertainty stands for
the bench clock's jitter, which moves the next edge and not the launching
one, so the SDC now puts it on setup only.

8.3 Density markers on the block
--------------------------------

The kit's KLayout deck read eight markers on the routed block, all of them
global density rules (AFil.g, M1.j to M5.j, TM1.c and TM2.c), with no other
marker. A block of about 1500 um2 of cells cannot meet die-level densities,
which are met on the whole die after fill, so the flow runs the deck with
``--no_density``. The density rules are not run on the block.

8.4 Command benches run at every corner
---------------------------------------

``signoff sim`` ran the logic bench, which declares ``no_corners``, at all
four corners at once, each with its own header and netlist. The four runs
shared ``build/logic`` and stopped each other's simulations. Each run now
works in its own signoff folder. The flow is built once by ``make flow``,
since four parallel flows would need eight cores, and the flow bench only
times the routed block and reads its reports.

8.5 Model demodulator running through the reset cycle
-----------------------------------------------------

With the model's parameters from the block runs at tt, the logic bench read
22 failures (12 at the 24-cycle frame, 10 at 32), each one VOP - VON moving
by up to 8.6 mV in the reset cycle while DEN was low. DEN falls on the
clock edge where DEM rises. The model's demodulator schedules the next
pair to close dem_on_ns (1.29 ns) after the DEM edge and the opening
dem_off_ns (0.40 ns) after the DEN edge, so the later close lands with DEN
low and the filter follows the amplifier through the reset. The circuit's
switch drivers keep both pairs open while DEN is low. The model's
demodulator now reads DEN again when a pair would close, and the logic
bench reads 0 failures and 0 unknowns at tt (``signoff sim
signoff/asaph_sense.toml logic model --corner tt``, model agreement
0.22 %).

8.6 Plot target stopped by the noise row
-----------------------------------------

``make plots`` runs the noise and chain benches at tt for its spectrum and
step, and stopped there because ``signoff sim`` exits non-zero when a row is
missed, which the noise row is at every corner. The target now goes on past
the verdict, and it then requires a measured noise row and chain row in the
benches' log, so a bench that stopped after writing its data still stops
the plots. The plot script also refuses a missing or garbled data file.

8.7 Flow broken by a parallel make
----------------------------------

``make -j 2 all`` stopped in the flow with "No rule to make target
2_1_floorplan.sdc", while a serial make built it. The stock flow's make
took the -j and the job server of the make above it, and its steps need
each other's files without rules between them. The flow script now clears
MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the stock flow, and
``make -j2 flow`` then built the routed block.

9 Front end for a 200 fF sensor
===============================

The variant keeps every cell of the 50 fF front end but three. Its driver
carries series-pair cancellation plates sized 4 % below one 200 fF stator
and a PMB inverter four times wider, its feedback cell has 1.5/0.13 um
reset switches, and its demodulator has twice the resistance and half the
capacitance of the 50 fF one. The configuration lies in signoff/variants
and is run by ``make variant``, outside CI, until its rows are met. Its
last whole run, ``signoff run signoff/asaph_sense_200ff.toml -j 3`` on
commit 93e79b1 (single cancellation plates, bias mirror without cascode),
missed noise, gain at slow_cold, offset, settling at fast_hot and chain at
fast_hot. The notes below record the fixes since, with figures from
``signoff sim signoff/variants/asaph_sense_200ff.toml BENCH --corner
CORNER -j 2`` on the schematic with the amplifier core extracted, on the
commit named.

9.1 Reset loop margin with 620 fF on each input
-----------------------------------------------

With the 50 fF feedback cell, pm_reset read 43.9 deg at fast_hot. The reset
switches and the 620 fF on each input put a pole near the reset loop's
crossover. Switches of 1.5/0.13 um raised it to 46.4 deg (differential) and
47.1 deg (common mode), and 2/0.13 um gave no more, so 1.5 um was kept
(``signoff sim ... stability --corner fast_hot,slow_hot``).

9.2 Input common mode at the +10 % cap corner
---------------------------------------------

The cancellation plates are cap_cmim and follow the cap corner, while the
stators of the bench sensor are fixed. At the slow corners the plates are
10 % larger than drawn and over-cancel the stators, so the inputs rise in
every PM-low half period. With the series pairs equal to one stator (400 fF
in series with 403 fF), the settled input common mode reached 33.5 mV above
VOCM at slow_cold and the demod bench stopped at its 30 mV guard (commit
07f72dd). The rise is the plate excess times the 1.08 V PM step over about
695 fF on each input, 1.55 mV for each femtofarad, on top of the +2.5 mV
that the reset leaves. The plates were made 4 % smaller (15.95 um and
16.01 um squares, 384 fF in series with 387 fF) in commit 07bd859. The
table below gives the demod bench on commit b55153a.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain (%)
     - Highest input common mode (mV)
     - Lowest input common mode (mV)
   * - tt
     - 96.94
     - -4.7
     - -18.9
   * - slow_cold
     - 99.82
     - 20.2
     - 2.5
   * - slow_hot
     - 99.30
     - 17.2
     - -0.6
   * - fast_hot
     - 93.60
     - -7.7
     - -64.4

The input common mode now stays within 30 mV above VOCM at every corner,
but the gain at fast_hot is missed (9.3).

9.3 Gain at fast_hot against the uncancelled carrier (open)
-----------------------------------------------------------

At fast_hot the plates are 10 % smaller than drawn and under-cancel the
stators, so the inputs fall in every PM-low half period. The stators then
see the PM step less that fall, and the signal charge shrinks by the same
share. The demod bench's fast_hot deck, rerun in a scratch folder with
the outputs written out (commit b55153a, 5 fF run less 0 fF run), gave a
settled step of 69.85 mV against 2 * Vc * delta C / Cfb = 73.25 mV
(95.4 %), with the inputs falling 55.8 mV for a PM fall of 1320 mV
(4.2 %). The edges take another 1.8 %, since the demodulator switches with
the carrier and the closed loop's time constant is about 6 ns (signal loop
crossover 26.9 MHz at fast_hot, stability bench). The loss follows the
plate size, as the table below shows (demod bench).

.. list-table::
   :header-rows: 1

   * - Plates, nominal
     - slow_cold highest common mode (mV)
     - fast_hot lowest common mode (mV)
     - fast_hot gain (%)
     - Run
   * - equal to one stator
     - 33.5 (bench stopped)
     - -48.9
     - 94.73
     - slow_cold on 07f72dd, fast_hot on a copy of b55153a with these
       plates
   * - 2 % below (16.12 um, 16.18 um)
     - 27.1
     - -56.4
     - 94.18
     - copy of b55153a with these plates
   * - 4 % below (15.95 um, 16.01 um)
     - 20.2
     - -64.4
     - 93.60
     - b55153a

The gain at slow_cold was 100.43 % with the 2 % plates and 99.82 % with the
4 % plates. The demodulator of 9.4 moved the fast_hot gain by under
0.01 % (93.592 % before it, 93.599 % after). No plate size meets both
rows. From the three sizes, the 30 mV guard at slow_cold needs plates of at
most about 197.8 fF, and 95 % at fast_hot needs at least about 202 fF.
The 4 % plates were kept for their 10 mV of margin on the guard. The chain
bench misses at fast_hot for the same reason (93.62 %).

A larger Cfb takes both losses down, since it adds to the capacitance on
each input and raises the feedback factor, but it raises the input-referred
noise with that capacitance. The table below gives two trials on scratch
copies of commit b55153a with 150 fF feedback capacitors (9.95 um squares in
feedback_200ff.sch), run with the same commands.

.. list-table::
   :header-rows: 1

   * - Trial
     - slow_cold gain (%), highest common mode (mV)
     - fast_hot gain (%)
     - noise over the four corners (zF/rtHz)
   * - 150 fF Cfb, 4 % plates
     - 100.30, 19.1
     - 94.58
     - 15.28 to 21.08
   * - 150 fF Cfb, 2 % plates
     - 100.87, 25.5
     - 95.13
     - not run
   * - 100 fF Cfb, 4 % plates (b55153a)
     - 99.82, 20.2
     - 93.60
     - 14.35 to 19.64

With the 4 % plates the larger Cfb kept pm_reset at 46.12 deg (fast_hot)
and raised the noise by about 7 % at every corner. The pair of 150 fF and the 2 %
plates meets the gain at every corner (98.20 % at tt, 100.52 % at slow_hot
with the common mode 22.5 mV above VOCM) with 0.13 % to spare at fast_hot,
and the chain reads 98.23 % at tt, 100.56 % at slow_hot and 95.18 % at
fast_hot. Its other rows were not run. Neither trial was kept, since the
noise row would be made worse. A trim of the cancellation has not been
tried.

9.4 Output creep at fast_hot
----------------------------

The feedback factor of this variant is half that of the 50 fF front end, so
the loop gain against the current that the demodulator's RC draws at each
switch change is halved too. At fast_hot the output still moved by up to
101.7 uV between 100 ns after an edge and the next edge, and settling read
203.1 ns (commit 07f72dd).
The variant's own demodulator (demod_200ff.sch, commit b55153a) has two
25 kOhm resistors (rppd, 1 by 97.07 um) and four 5 pF cap_cmim (57.68 um
squares), which keep the 1 us time constant and halve the current. Its
netlist holds the devices and connections of demod.sch with only the
resistors and capacitors resized, which was checked device by device
against build/demod.spice. The baseband noise of the RC rises by sqrt(2).
The table below gives the settle bench on commit b55153a.

.. list-table::
   :header-rows: 1

   * - Corner
     - settling (ns)
     - Creep from 100 ns after an edge (uV)
     - reset_common_mode (mV)
   * - tt
     - 41.1
     - 13.8
     - -4.9
   * - slow_cold
     - 40.2
     - 5.6
     - 2.5
   * - slow_hot
     - 48.6
     - 10.1
     - -0.6
   * - fast_hot
     - 49.7
     - 49.3
     - -8.6

9.5 Offset of the series pairs
------------------------------

With single 200 fF plates the offset read -0.89 to +0.69 fF at 3 sigma. The
series pairs at the size of commit 07bd859 read -0.295 to +0.281 fF at
3 sigma (sigma 0.096 fF, samples from -0.159 to +0.135 fF) against
+-0.5 fF, which is less than half. The figure comes from 12 mismatch
samples at tt (``signoff sim ... offset --corner tt --samples 12 -j 2``,
commit b55153a).

9.6 Other rows after the changes
--------------------------------

The rows that the plate and demodulator changes could move were run on
commit b55153a, and all of them are met. The table below gives the worst
figure over the corners run. The model's own reading of the fast_hot
corner agrees with 9.3 (input common-mode step 4.2 % of the PM step, loop
time constant 6.06 ns).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Corners run
   * - pm_signal (deg)
     - 89.9 (fast_hot)
     - all four
   * - pm_cmfb (deg)
     - 61.4 (fast_hot)
     - all four
   * - pm_reset (deg)
     - 46.07 (fast_hot)
     - all four
   * - self_test (%)
     - 97.79 (slow_hot), highest 98.21 (fast_hot)
     - all four
   * - chain_typical (%)
     - 96.90 (tt)
     - tt
   * - frame_drift (mV)
     - 2.04 (fast_hot)
     - tt, fast_hot
   * - startup (mV)
     - 5.47 (fast_hot), 4.55 (slow_cold)
     - fast_hot, slow_cold
   * - supply_current_corners (mA)
     - 0.464 (fast_hot), 0.447 at tt
     - all four
   * - first_stage_margin (mV)
     - 65.7 (slow_hot)
     - all four
   * - first_stage_margin_reset (mV)
     - 65.7 (slow_hot)
     - all four
   * - input_range (mV)
     - 46.4 (slow_cold)
     - slow_cold
   * - supply_ripple (uV, 3 sigma of 12 samples)
     - 9.19 (tt)
     - tt
   * - supply_rejection_stretch (dB, 3 sigma of 12 samples)
     - 58.5 (tt)
     - tt
   * - noise_budget (%)
     - 0.53 (fast_hot)
     - all four
   * - model_agreement (%)
     - 0.17 (tt), 0.08 (fast_hot)
     - tt, fast_hot
   * - logic_bench, logic_reset
     - 0 failures, 0 unknowns
     - all four

9.7 Rows still missed (open)
----------------------------

The table below lists the rows that the variant still misses on commit
b55153a, with their best figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figures
     - Reason
   * - gain
     - 93.60 % at fast_hot, 96.94 to 99.82 % elsewhere
     - uncancelled carrier at the -10 % cap corner (9.3)
   * - chain
     - 93.62 % at fast_hot, 96.90 % at tt
     - as gain
   * - noise (zF/rtHz)
     - 14.72 (tt), 15.28 (slow_cold), 19.64 (slow_hot), 14.35 (fast_hot)
     - flicker noise of the PMOS pair on twice the input capacitance (1.1)
   * - input_leakage (pA)
     - 54.1 at fast_hot, 14.3 at tt, 4.7 to 6.1 at the slow corners
     - gate tunnelling of the pair, as in the 50 fF front end (1.6)

The noise row is out of reach in this variant as in the 50 fF front end.
``make variant`` on a clean clone of commit 19fa229, whose variant cells are
those of b55153a, ended in SIGNOFF FAIL on exactly these four rows with the
same figures, and met every other row at every corner (datasheet,
section 9).

The variant was run again on the circuits of commit a4f7039, with the
carrier parked at VDD/2 through the hold (datasheet, section 9). The gain
at fast_hot stayed at 93.46 %, and the park brought a new miss: the
input-range bench's uncancelled step now lifts the inputs by half the step
above their reset level, and with 200 fF stators that takes the first
stage 42.84 mV out of saturation at slow_cold. The rows at CLK duty, with
the stators 15 % off nominal and on the settled input common mode miss at
fast_hot, for the reason of 9.3. The variant stays outside CI.

10 Sensor and clock tolerance
=============================

The notes below come from the change that parks the carrier at mid-supply
through the demodulator's hold, judges the gain over whole frames and
alternates the self-test frame by frame. Figures are from ``signoff sim
signoff/asaph_sense.toml BENCH --corner CORNER`` on the schematic with the
amplifier core extracted, on the state of the design at that step, unless a
sign-off run is named.

10.1 Gain following the clock's duty cycle
------------------------------------------

The reset stored the inputs with PM high, so the amplifier output was a
square wave between the reset level and the whole charge step, and its mean,
(1 - D) of the step for a duty cycle D, passed the demodulator. The gain
moved 2 points for each point of duty (118.97 % at 40 %, 79.07 % at 60 %).
With PM at level P during the reset, the demodulated output is
(delta C / Cfb) * (Vc + (P - VDD/2) * (1 - 2D)), so the duty term vanishes
when the reset sees PM at the middle of its swing. Four ways were weighed.
Equal demodulation windows in both half periods need two timed windows a
period from a one-shot or a faster clock, and at 45 % duty they throw away
a tenth of every period, which costs signal and baseband noise. Removing
the output's mean before the switches needs a high-pass well below the
carrier, whose recovery after each reset then lasts a good part of the
24-cycle frame. Alternating the carrier phase of the reset from frame to
frame cancels the term only over pairs of frames and leaves a frame-rate
tone of 2 % of the step for each point of duty. Parking PM at VDD/2 while
the demodulator holds was taken. It needs no clock edge of its own, since
DEN already frames cycles 0 to 2, and it costs a divider of two 130 kOhm
rppd with 1 pF to each rail, a NAND and a NOR in place of each inverter of
the PM and PMB output stages, and one transmission gate on each. The
divider is connected only while the demodulator holds, so it adds no noise
in operation. The first edge after the park is half a carrier step, which
settles sooner than a whole one.

With the park in the driver alone, the demodulator bench of that time (two
carrier periods after the first reset) read 98.98, 99.02 and 99.06 % at
tt at 45, 50 and 55 % duty, against about 2 points a point of duty before.
Over whole frames, in the sign-off run of the README, the gain at 45 and
55 % lies within 0.07 point of that at 50 % at every corner. A residue of the same form remains from the divider's error,
P - VDD/2, which is a few millivolts for rppd of 250 um length, so under
0.1 % of gain for 5 points of duty.

10.2 Test plates parked whether enabled or not
----------------------------------------------

The first cut parked both test plates at VDD/2 while DEN was low, whatever
their enable. A disabled plate then stepped from VDD/2 to VSS when DEN rose,
which put a constant VDD/2 * Ctest / Cfb on the output, and the demodulator
passed (2D - 1) of it: the self-test read 89.23, 99.28 and 109.33 % at 45,
50 and 55 % duty. A plate's control is CAR AND its enable, and CAR is high
through the hold, so the control itself tells an enabled plate there. The
park switch now closes only while the control is high and DEN low, and a
disabled plate stays at VSS. With the self-test's plates alternating every
16 cycles, a plate could still be enabled at one reset and disabled later
in the frame, so the sequencer now changes the enables only inside the
hold, at the falling CLK edge of cycle 0, and gives each frame one test
state. The self-test bench of that time, with the plate enabled through
the hold, then read 99.195 and 99.194 % at tt at 45 and 55 % duty. The
self-test bench is not run at other duty cycles in the sign-off run.

10.3 Inverted carrier in phase with PM
--------------------------------------

The first cut of the parked driver built the cancellation stage's NAND and
NOR from a copy of CAR, so PMB moved with PM and the plates added to the
stators' common-mode charge instead of cancelling it. The inputs swung
about 160 mV with the carrier. The stage now takes its gates from CARB.

10.4 Enable edge at the end of the hold
---------------------------------------

DEN rises on the rising CLK edge that starts cycle 3, where CAR rises too.
If the output stage saw DEN before the carrier's buffered copy PREA, it
would drive PM low for a moment before pulling it high. The driver now
passes DEN through a slow inverter and a buffer (DEND), about 0.3 to
0.44 ns over the corners. DEND then arrives within 40 ps of PREA, and PM
dips at most 3 mV on its way up from VDD/2, read on the driver alone at
tt, ss, ff, sf and fs.

10.5 Held value and carrier ripple
----------------------------------

The demodulator holds through cycles 0 to 2, and a converter after the
front end averages whole frames, so the value held must be the output's
mean. Before the park the amplifier output carried a mean of half the step
at the carrier, the low-pass passed about 21 mV peak to peak of ripple at
fast_hot, and the hold kept a point of it: the whole-frame step read
101.16 % at fast_hot against 97.52 % between the holds. With the park the
output is symmetric about its reset level and the demodulator returns
nearly a constant, so the ripple on VOP - VON fell to 0.10 to 0.37 mV peak
to peak (demod bench, ripple_mv, last four carrier periods before the
second hold), and the value held through the second hold sits 0.11 to
0.43 % of full scale from the mean of the carrier periods before it (row
held_value, limit 0.5 %). The worst is fast_hot, where the low-pass is
fastest (RC of 0.83 us). The gain rows now judge the whole frame, hold and
reset included. The whole-frame step differs from the step over the
carrier periods alone by at most 0.07 point (demod bench, step_mv against
carrier_step_mv, at every corner).

10.6 Cancellation against the stators (open)
--------------------------------------------

The cancellation plates are cap_cmim and follow the kit's cap corner, while
a sensor's stators do not and sit 10 to 20 % off nominal. Each carrier edge
then moves the inputs' common mode by the difference of the two charges
over the input node's capacitance. With the reset at PM high, the inputs
moved between their reset level and the whole difference. With the park of
10.1 they move to half the difference either side of it, so the excursion
for a given error is halved. With the bench sensor's stators 15 % below and
above nominal, the gain read 95.42 to 102.32 % over the corners, and the
settled input common mode stayed within 30 mV of VOCM everywhere but at
fast_hot with the stators 15 % high, where it fell to -31.55 mV (sign-off
run on a4f7039). With the plates centred on the window (section 10.11) it
reads -28.28 mV there (sign-off run of the README). The remaining mean offset of the inputs, -5 to -9 mV
from the reset's injection and the gate leakage of the frame, takes what
the halving gave.

An input common-mode loop was proposed and reviewed (design review,
section 7). A continuous loop at the inputs with a time constant near
40 ns leaves a tail on every carrier edge that breaks the settling row, and
it takes about 18 deg from the common-mode and reset loops. The reviewed
form is a feed-forward square wave on the CMFB reference, switched with the
carrier, with its two levels learned by a slow servo from the settled input
common mode and frozen through the hold. Its sensing must sit at the
amplifier's tail, not on the inputs, to keep the noise within 2 % of the
signed-off figures, and for the 200 fF sensor it would need about 348 mV of
output common-mode swing. A servo on the swing of the inverted carrier
would need adjustable rails for the PMB stage and a sampled integrator.
A first cut of the servo on the inverted carrier's swing was simulated
from a SPICE netlist, outside the project's cells: two 0.3/0.13 um PMOS
followers on SP and SN (0.25 fF on each input at tt) sample the inputs'
common-mode step on 100 fF, a weak-inversion pair integrates it into a
PMOS rail for the PMB stage with a 5 pF reservoir refilled while CAR is
high, and the plates grow by 12 %. On the demodulator bench the lowest
settled level at fast_hot with the stators 15 % high rose from -31.55 to
-27.28 mV (gain 96.49 %), and at slow_cold 15 % low the highest fell from
20.21 to 13.48 mV. Noise rose 1.4 to 1.6 % at every corner and the phase
margins held, but the rail starts off its settled value, so the first
frame is off centre and held_value read 0.51 to 1.33 % in three of the
cases, the supply current at tt rose by 18 uA, and fast_hot with the
stators high runs the rail at the top of its range. It was not taken, so
the 200 fF variant still misses its gain at fast_hot (section 9), and the
row input_cm_stators_low stood open until the plates of section 10.11. A full version needs a start that
presets the rail in the first hold, the servo's offset under mismatch, the
200 fF plates and rail, the model's driver and an xschem drawing.

A second first cut, on the circuits of commit e64a3d1 and again from a
SPICE netlist outside the project's cells, sampled the inputs' step at the
rising PM edge through the same followers, with a twin sampling node to
cancel its switch's charge, integrated it in a two-stage Miller integrator
(0.5 pF, 1.1 pF for the 200 fF sensor) that corrects half (fast_hot) to
nearly all (slow_cold) of the error each period and settles in about four
periods, and drove a PMOS follower rail with a 4 pF reservoir (15 pF for
200 fF) refilled while CAR is high. A flag charged while DEN is high
preset the integrator in the first hold only. The plates grew by 12 % for
50 fF and to 1.35 stators for 200 fF. On the demodulator bench the 50 fF
front end met every stator row (gain 96.22 to 98.83 %, settled input
common mode +18.75 to -26.10 mV) with noise 1.4 to 1.6 % above the
sign-off figures and the supply current up by 4 to 5 uA, but the held
value read 0.53 % at slow_cold with the stators 15 % low, and the settle
bench's 0.1 % settling rose from 25 to 29 ns to 45 to 69 ns, for a reason
not found. The 200 fF variant met its gain at every corner (96.74 to
98.17 %, 89.12 % before) but missed the input common-mode rows in five of
twelve cases (down to -68.11 mV) and the held value in seven (up to 1.92 %).
The reset of the first hold stores the inputs with the inverted carrier
parked at the preset level, so once the servo settles the whole first
frame sits off centre by the plates' charge at the difference between the
preset and the settled park level over the input node, about +-29 mV from
the stators alone on the 200 fF sensor. It was not taken. A servo of both
levels of the inverted carrier, parked at VMID and set at the end of the
hold, would centre the first frame after its first period and was not
built.

10.7 Run time of the transient benches
--------------------------------------

The whole CI run took 140 minutes of CPU time before this change, and the
rows at two duty cycles and two stator values add four demodulator runs a
corner. Each bench's tolerances were set from runs at both settings on the
same deck. The offset bench at reltol 1e-4 and a 10 ns step limit read
0.05542 and -0.01230 fF on two samples against 0.05526 and -0.01233 fF at
1e-5 and 2 ns, in 30 s of CPU time instead of about 75. The supply-ripple
bench at reltol 1e-4 and 5 ns read 8.684 and 4.240 uV on two samples
against 8.690 and 4.217 uV at 1e-5 and 1 ns, in 65 s instead of about
190. The start-up bench at a 10 ns step limit gave the same common-mode
figures to four digits at tt and fast_hot in 280 s of CPU time. The
demodulator and self-test benches run at 1e-4 and 10 ns, which read the
same demodulated level to about 1 ppm as 1e-5 and 2 ns on one 13 us run at
tt in a third of the time, and judge the frame from 9 to 33 us, six
low-pass time constants after the demodulator starts. The supply bench
averages its current at a 10 ns step limit. The CPU time of the whole run is
in the run times.

10.8 Supply rejection (stretch)
-------------------------------

The stretch row supply_rejection_stretch reads 51.03 dB at 3 sigma over
the 12 samples, against 55.27 dB before this change; the mean is about the
same (61.1 dB against 61.8) and the spread grew (3.35 dB against 2.19),
mostly from one sample (54.46 dB). Runs on copies of single samples, with
the mismatch of one block at a time set to its nominal value through a
copy of the kit's models, split the 50 kHz tone into two parts. A fixed
9.2 uV needs no mismatch at all. It is zero with the amplifier's schematic
and with the extracted amplifier's capacitances made symmetric, and comes
from uneven coupling of SP and SN in the drawn core (to VOCM 0.23 against
0.70 fF, to the first-stage drains 1.65 against 1.25 fF, to the tail 4.01
against 3.72 fF), driven by the ripple on the amplifier's own supply and
bias and, in the opposite sense, by the 5 mV of carrier amplitude ripple
on PM and PMB. A mismatch part adds 0.65 to 9.7 uV a sample: the input
pair and the first-stage sinks and loads (3.5 to 5.5 uV on the two samples
split), the cancellation capacitors through the driver's supply ripple (0.2
to 3.5 uV) and the feedback capacitors (up to 2.5 uV). The demodulator,
bias, test plates and VDD/2 divider add under 0.1 uV. The reltol and step
limit of the bench moved one sample by 0.15 %. Because the row takes
3 sigma of decibels, a large fixed tone keeps the spread small, and
removing the fixed part alone gives only 52.6 dB. Margin needs the
mismatch part halved as well: about four times the area in the input pair
and the first-stage sinks and loads, together with symmetric coupling of
SP and SN in the core's layout and a filtered supply for the driver's
output stages, projects to about 59 dB on the same samples. None of these
was made in this change.

10.9 CLK edges of 20 ns
-----------------------

``make inputs`` on the circuits and benches of commit a4f7039 ran the
demodulator and supply benches at tt with 5 and 20 ns CLK edges. At 20 ns
both stopped with "timestep too small", trouble with node vdd, about 8 ns
into a rising control edge (8.009 and 4.008 us). Copies of the supply run
stopped in the same way with a 2 ns step limit, a 0.1 ns print step,
abstol 1e-10 and vntol 1e-5, rshunt 1e12, gmin 1e-10, the carrier written
as a plain pulse, and the driver of commit 5b6e372 in place of the present
one.

The cause is numerical, not a circuit that misbehaves on a slow edge. On
the supply deck at tt the accepted steps grew from 0.29 to 4.06 ns along
the edge while nothing switched, with CAR and DEM at 0.51 V, just short of
the first inverters' thresholds. The next step then spanned the switching
of the whole carrier path and of the demodulator's phases at once, and
that solve went to NaN at every node (``set ngdebug``), from which no
shorter step recovered; raising itl4 to 500 changed nothing. The kit's PSP
models carry no voltage limiting. With a step limit of 0.25 to 1 ns the
deck ran, and the waveforms along every edge from 3 to 13 us were smooth
and repeated period to period. Removing one part at a time (the test-plate
sources, the park devices, the rppd models, a slow CAR or a slow DEM
alone) did not clear it, while the driver alone or with only the amplifier
or only the feedback cell ran. The earlier design also failed at 15 ns; its
run at 20 ns had passed only with a 2 ns print step.

Breakpoints at every eighth of each control edge (a zero source in the
bench controls that drives nothing) stop ngspice from stepping across a
slow edge in one solve. By hand at tt, on the circuits of commit e64a3d1,
ten edge times from 12 to 50 ns then ran, and the demodulator and supply
benches at tt gave 99.76 % and 0.4515 mA with 20 ns edges (on the circuits of the demodulator change of
section 10.12). In the whole CI run with the breakpoints and that
demodulator change, three runs at 1 ns edges stopped with "timestep too
small" instead (demodulator at tt with the stators 15 % low, start-up at
tt, one supply-ripple sample), and the CPU time of the whole run rose from
151 to 198 minutes, against the 200 that the project allows. Run again on
their own, the demodulator run stopped only with both changes, the
start-up run stopped with the demodulator change alone, and the
supply-ripple sample ran with either alone. Breakpoints on every edge
were therefore not taken.

The same breakpoints are now placed only for edges slower than 5 ns (an
``.if`` on clk_edge in the bench controls), so the runs at 1 and 5 ns are
those of the sign-off run unchanged: the demodulator bench at tt reads
99.19358 % again. At 20 ns the demodulator bench at tt ran its five runs
(gain 98.74 %, 98.70 and 98.78 % at 45 and 55 % duty, held value
0.189 %) and the supply bench read 0.4513 mA (``signoff sim --at
clk_edge=20n`` on commit 4d01a19).

10.10 Bench slips on the way
----------------------------

The input-range bench's first two-run version named each run's plot as
``$run_$park`` and stopped with ``run_: no such variable``, since ngspice
reads the name up to the second dollar. The runs are now taken from a list
of the two plots. Its first working version took the lower of the two runs'
margins before checking them, so a margin that failed to measure in the
parked run would have been hidden by the other run's. Each run's margin is
now checked before the lower is taken. ``make inputs`` counted the lines of
each sweep by their prefix, and ``signoff sim --at`` also runs a bench's
rows at their own duty cycles and stator values, so the count no longer
matched, while a run that stopped with an error still counted as one with
figures. The check now counts only lines that carry a figure for the
sweep's own point.

10.11 Plates centred on the stators' window
-------------------------------------------

The inputs' level in operation is the reset level with half the
uncancelled step either side. The reset level is not VOCM: the output
common mode through the reset sits -2.6 mV (tt) to -5.5 mV (fast_hot) and
+4.7 mV (slow_cold) from VOCM, and the release of the reset switch next to
SP and SN takes a further 2.7 to 3.6 mV off the inputs. The low end at
fast_hot with the stators 15 % high (-31.55 mV) carried -9 mV of this,
while the high end at slow_cold with the stators 15 % low (+20.21 mV) had
10 mV to spare.

A dummy switch was tried first. Half-size NMOS dummies on SP and SN, their
gates driven by a third inverter that turns them on after the reset gates
are off, took the release charge back to within 0.4 to 0.7 mV (reset level
-5.37 to -3.06 mV at tt and -9.05 to -6.18 mV at fast_hot, demodulator
bench with the amplifier core extracted, ``signoff sim`` on the circuits of
commit e64a3d1 with the dummies added), and the low end at fast_hot with
the stators high rose to -28.51 mV. The held value at fast_hot then read
0.578 % against 0.5, because the carrier ripple there grew from 0.374 to
0.478 mV. Copies with the dummies' gates on VSS (0.413 %, 0.360 mV) and on
VDD (0.457 %, 0.390 mV) showed that both the dummies' channels and the
higher input level raise the ripple at fast_hot. The dummies were not
taken.

The cancellation plates were grown instead, so that the window of stators
15 % off and the cap corner is centred on the reset level that each corner
has. XC3 and XC4 of the driver went from 8.23 to 8.55 um a side, and each
plate pair from 50.7 to 52.6 fF. At 8.62 um (53.0 fF) the low end at
fast_hot with the stators high was -27.59 mV, but the held value at
fast_hot nominal rose from 0.430 to 0.488 %, so the smaller step was
taken. With 8.55 um the demodulator bench gives the settled input common
mode from -28.28 mV (fast_hot, stators 15 % high) to +23.08 mV (slow_cold,
stators 15 % low), gain 95.93 to 102.83 % with the stators off nominal, and
a held value of at most 0.477 % (fast_hot); the noise bench gives 8.733 to
11.783 zF/rtHz (0.4 % above the sign-off figures), and the input-range
bench 38.06 mV at slow_cold (``signoff sim`` on commit 1a8a42b, amplifier
core extracted). The held value at fast_hot is left with 0.023 point of
margin, since it rises with every step that moves the inputs' level up
there. This centres the window but does not make the cancellation follow
the stators, so the 200 fF variant, with four times the stator charge, is
unchanged (section 10.6).

10.12 Demodulator held through each carrier edge (not taken)
------------------------------------------------------------

The carrier ripple at fast_hot, and with it the held value of 0.477 %
against 0.5 %, comes mostly from the amplifier output turning at each
carrier edge: for a few nanoseconds after the demodulator switches the
output still has the old sign, and the low-pass takes that dip in. The
demodulator's non-overlap was stretched so that the switches stay open
through the turn and the low-pass holds. The first delay inverters of both
non-overlap chains went from 0.9 to 3 um long with 80 fF of cap_cmim on
their outputs, which puts 12.6 ns (fast_hot) to 22.2 ns (slow_cold)
between one phase opening and the other closing (model bench, dem_on_ns).
On the demodulator bench (``signoff sim`` on the circuits of commit
1a8a42b with the change) the held value fell to 0.193 % at fast_hot,
0.029 % at slow_cold and 0.045 % at slow_hot, the ripple at fast_hot from
0.407 to 0.185 mV, and the gain rose by about 1 point at every corner
(98.97 % at fast_hot). The model follows through dem_on_ns and agreed to
0.001 % at fast_hot and 0.095 % at slow_cold. With 80 fF and 0.9 um the
stretch was 4 ns at fast_hot and the held value 0.297 %.

In the whole CI run the start-up bench at tt then stopped with "timestep
too small" at 32.5 us, and it stopped there again when rerun without the
breakpoints of section 10.9, while the same deck with the present
demodulator ran. The cause was not found, so the change was not taken and
the held value keeps its margin of 0.023 point at fast_hot. What remains
at fast_hot after the stretch, about 0.19 mV of ripple, was not traced
either.

10.13 Input range outside its corner
------------------------------------

The input-range bench holds the cancellation still, so the whole stator
step reaches the inputs at each PM edge. Its row is judged at slow_cold,
as the specification asks, and reads 38.06 mV there. Run at every corner
while the plates of section 10.11 were checked (``signoff sim`` of the
range bench, amplifier core extracted), it read 68.03 mV at tt and
39.41 mV at slow_hot, but -62.36 mV at fast_hot: for a few nanoseconds
after the PM edge at 3.5 us, first-stage devices of the amplifier lose
their saturation margin while the held run's inputs sit 191 mV below VOCM.
The same run with the plates of commit 3cdd5eb read -63.08 mV, so the
plates did not cause it. In operation the cancellation takes that step,
and the settled-level rows at fast_hot are met (section 10.11). It was not
traced further, and no row judges it.

10.14 CI time with the detector bench
-------------------------------------

The detector bench of 3.9 adds 324 runs of about 1.3 s each to the sign-off
run. The whole ``.ci/run`` took 177 minutes of CPU time on bf040f2, 204 on
258edd6, 183 on 83c8d43, 192 on 2ba436a, 196 on d01eac7 and 228 on
cf7e701, with the same simulations in each: the benches' summed wall times
on 258edd6 were 3 to 32 % above those on bf040f2, so the machine's speed moved by more than the margin left under the
200 minutes that the project allows. Running the detector bench with 2, 4
or 8 jobs took the same CPU time (212 to 221 s for 162 runs), so the
parallel runs do not inflate it. The bench's cost is mostly fixed per run:
a run of half the length took the same 1.3 s. The largest items are the
demodulator bench's 20 runs, the model bench's second demodulator run and
the self-test fault's four self-test runs; none was changed, and the item
stays open (run times).

