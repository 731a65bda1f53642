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
yet and stand in the list of open items.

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
found no PMOS pair below about 6.6 zF/rtHz at tt for the pair alone. Open.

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
pulls against 1.1. Open.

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
room for the pair, its cascode and the loads. Open.

1.8 Input pair at the bottom of its range
-----------------------------------------

At slow_cold the input pair sat 13 mV short of saturation at VOCM, because
the device that sinks the cascode-gate bias was itself in triode. A shorter
diode for the cascode gate keeps the pair saturated from VOCM - 0.08 V to
VOCM + 0.03 V. At VOCM - 0.23 V the pair is still 70 mV short of
saturation. Since the common-mode cancellation keeps the inputs within about
0.1 V of VOCM, the full range of the plan's rule 3 is not used in operation,
but it is not held either. Open.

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
passes 0.86 to 1.02 V depending on the corner. The early start's first
reset then ends with VDD at 1.02 V and reads -2.9 mV at tt.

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

