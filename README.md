<!--
  ----------------------------------------------------------------------------
  README.md -- asaph-sense capacitive MEMS readout front end
  ----------------------------------------------------------------------------
-->

# asaph-sense

asaph-sense is the analog front end that reads a monolithic capacitive MEMS
accelerometer on the sensor's own die, built on IHP SG13G2 with sg13_lv MOS,
cap_cmim and rppd. A CMOS driver swings the proof mass rail to rail at the
1 MHz carrier, and the two 50 fF stators feed a fully differential charge
amplifier: a two-stage Miller OTA with a PMOS input pair into a folded
cascode, a PMOS second stage, an rppd nulling resistor and a
differential-difference-pair CMFB, around 100 fF cap_cmim
feedback capacitors that a low-duty reset returns to VOCM every 24 cycles.
An inverted copy of the carrier cancels the stators' common-mode charge, so
the amplifier inputs stay near VOCM. Through the demodulator's hold, where
the reset falls, the driver parks the carrier at mid-supply, so the
demodulated step does not depend on the clock's duty cycle. A switching
demodulator with an RC low-pass returns the signal to baseband, 5 fF test
capacitors give a full-scale self-test, and a SystemVerilog sequencer times
the reset, clamp, demodulator hold and test pattern. A supply-good detector holds the
sequencer in its reset state until the supply can run the amplifier. The
amplifier core is drawn in Magic, and every bench simulates its extraction.
The output is VOP - VON = Vc * dC / Cfb,
30 mV for a 5 fF step at 1.2 V. The supply is 1.08 to 1.32 V over -20 to
85 C.

```
 CLK ───►┌───────────┐ CAR  ┌────────────┐ PM   sensor     ┌───────────────────┐       ┌────────────┐
 RST_N ─►│ sequencer │─────►│ driver     │──┬──C1──► SP ──►│ ota (with CMFB)   │ OUTP  │ demod      ├──► VOP
 TEST ──►│           │      │ PMB ─┬─Ccm─┼──┼─────────► SP │ feedback (Cfb,    ├──────►│ (switches, │
         │           │      │      └─Ccm─┼──┼─────────► SN │  reset, clamp)    │ OUTN  │  RC)       ├──► VON
         │           │      └────────────┘  └──C2──► SN ──►│                   ├──────►│            │
         │           │ RST, CLP                            │                   │       └────────────┘
         │           ├────────────────────────────────────►│                   │             ▲
         │           │ TDP, TDN ┌─────────┐   Ctest        │                   │             │
         │           ├─────────►│ testcap ├───────────────►│                   │             │
         │           │          └─────────┘                └───────────────────┘             │
         │           │ DEM, DEN                                                              │
         │           ├───────────────────────────────────────────────────────────────────────┘
         │           │◄── POR_N ──── por ◄── IBIAS, VDD
         └───────────┘      IBIAS ──► bias ──► IB, VOCM ──► ota, feedback
```

## 1 Results

The table below holds the rows of `spec/table.md` that the sign-off run named
under it wrote, with one column added for the netlist. In every bench of the
front end the amplifier core (the ota cell) is its extracted layout and every
other cell is simulated from its xschem netlist with junction areas and
estimated wire loads, so the noise and phase-margin rows are figures of the
extracted core. signoff's own status column reads "on the schematic" for
these rows because the other cells are not drawn. Rows not met are listed,
with their reason, in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| input-referred noise at 1 MHz, estimated from .noise | at most 5 | 11.783 | zF/rtHz | slow_hot | 8.7331 | 11.783 | core extracted | missed |
| demodulated output for a 5 fF delta C, as a share of Vc * delta C / Cfb | at least 95, at most 105 | 97.972 | % | fast_hot | 97.972 | 100.83 | core extracted | met |
| self-test step as a share of Vc * Ctest / Cfb | at least 95, at most 105 | 99.179 | % | slow_hot | 99.179 | 100.61 | core extracted | met |
| input-referred offset under mismatch, no trim | at least -0.5, at most 0.5 | 0.19537 | fF | tt, 3sigma of 12 samples | -0.18058 | 0.19537 | core extracted | met |
| 50 kHz tone at the demodulator output before the low-pass, for 10 mV at 1.05 MHz on VDD, delta C = 0 | at most 100 | 21.434 | uV | tt, 3sigma of 12 samples | -2.8312 | 21.434 | core extracted | met |
| phase margin of the signal loop with sensor and feedback load | at least 55 | 89.849 | deg | fast_hot | 89.849 | 102 | core extracted | met |
| phase margin of the common-mode feedback loop | at least 55 | 60.339 | deg | fast_hot | 60.339 | 74.893 | core extracted | met |
| phase margin with the reset switches closed (feedback factor near 1), differential and common mode, the lower of the two | at least 45 | 48.91 | deg | fast_hot | 48.91 | 67.292 | core extracted | met |
| output common mode from VOCM at the end of the first reset, worst of slow and fast supply ramps and an all-high start | at most 20 | 5.4677 | mV | fast_hot | 1.0343 | 5.4677 | core extracted | met |
| average supply current in operation, bias current included | at most 0.5 | 0.44917 | mA | tt | 0.44917 | 0.44917 | core extracted | met |
| charge amplifier settles to 0.1 % after a carrier edge | at most 100 | 29.567 | ns | slow_hot | 25.304 | 29.567 | core extracted | met |
| whole chain with the sequencer acting, typical corner: 5 fF step as a share of Vc * delta C / Cfb | at least 95, at most 105 | 99.387 | % | tt | 99.387 | 99.387 | core extracted | met |
| whole chain with the sequencer acting: 5 fF step as a share of Vc * delta C / Cfb | at least 95, at most 105 | 97.577 | % | fast_hot | 97.577 | 100.72 | core extracted | met |
| model against transistors on the 5 fF step, model parameters from block runs at the same corner | at most 3 | 0.34151 | % | slow_cold | 0.08362 | 0.34151 | model and core extracted | met |
| worked noise budget against the .noise estimate | at most 10 | 0.60897 | % | fast_hot | 0.44089 | 0.60897 | core extracted | met |
| self-checking testbench of the sequencer around the model | at most 0 | 0 |  | tt | 0 | 0 | RTL and model | met |
| unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| worst setup slack at the slow corner, 5 % derate | at least 0 | 498.01 | ns | routed block | 498.01 | 498.01 | routed sequencer | met |
| worst hold slack at the slow corner, 5 % derate | at least 0 | 0.2927 | ns | routed block | 0.2927 | 0.2927 | routed sequencer | met |
| worst setup slack at the fast corner, 5 % derate | at least 0 | 498.83 | ns | routed block | 498.83 | 498.83 | routed sequencer | met |
| worst hold slack at the fast corner, 5 % derate | at least 0 | 0.1238 | ns | routed block | 0.1238 | 0.1238 | routed sequencer | met |
| routing and DRC violations of the routed sequencer | at most 0 | 0 |  | routed block | 0 | 0 | routed sequencer | met |
| input-referred noise at the sensor's Brownian floor (stretch) | at most 3.5 | 11.783 | zF/rtHz | slow_hot | 8.7331 | 11.783 | core extracted | missed |
| 10 mV at 1.05 MHz on VDD against the 50 kHz tone at the demodulator output (stretch) | at least 55 | 50.138 | dB | tt, 3sigma of 12 samples | 50.138 | 72.565 | core extracted | missed |
| net leakage into each input node, PM held high and held low (project) | at most 13 | 54.205 | pA | fast_hot | 4.7509 | 54.205 | core extracted | missed |
| input common mode after the reset, from VOCM (project) | at least -20, at most 20 | -9.0268 | mV | fast_hot | -9.0268 | 2.2188 | core extracted | met |
| smallest first-stage drain-source margin over vdss with the cancellation held still (project) | at least 0 | 38.063 | mV | slow_cold | 38.063 | 38.063 | core extracted | met |
| smallest first-stage drain-source margin over vdss, reset open (project) | at least 50 | 65.665 | mV | slow_hot | 65.665 | 105.6 | core extracted | met |
| smallest first-stage drain-source margin over vdss, reset closed (project) | at least 50 | 65.667 | mV | slow_hot | 65.667 | 105.57 | core extracted | met |
| drift of the input common mode over one whole frame (project) | at most 10 | 7.9386 | mV | fast_hot | 0.26123 | 7.9386 | core extracted | met |
| demodulated output for a 5 fF delta C at CLK duty 45 and 55 %, whole frames (project) | at least 95, at most 105 | 97.923 | % | fast_hot clk_duty=0.55 | 97.923 | 100.86 | core extracted | met |
| value held through the demodulator's hold, from the mean of the carrier periods, share of full scale (project) | at most 0.5 | 0.47709 | % | fast_hot | 0.16449 | 0.47709 | core extracted | met |
| demodulated output for a 5 fF delta C with both stators 15 % below and above nominal, whole frames (project) | at least 95, at most 105 | 95.932 | % | fast_hot stator_scale=1.15 | 95.932 | 102.83 | core extracted | met |
| highest settled input common mode from VOCM (project) | at most 30 | 12.315 | mV | slow_cold | -1.6902 | 12.315 | core extracted | met |
| lowest settled input common mode from VOCM (project) | at least -30 | -14.884 | mV | fast_hot | -14.884 | -7.7673 | core extracted | met |
| highest settled input common mode from VOCM, stators 15 % below and above nominal (project) | at most 30 | 23.078 | mV | slow_cold stator_scale=0.85 | -0.36666 | 23.078 | core extracted | met |
| lowest settled input common mode from VOCM, stators 15 % below and above nominal (project) | at least -30 | -28.285 | mV | fast_hot stator_scale=1.15 | -28.285 | 1.8617 | core extracted | met |
| average supply current in operation at every corner, bias current included (project) | at most 0.5 | 0.46698 | mA | fast_hot | 0.42646 | 0.46698 | core extracted | met |
| VDD at which the supply-good detector releases the sequencer, rising, mean + 3 sigma under mismatch, IBIAS 10 and 11 uA (project) | at most 1.08 | 1.041 | V | slow_hot ibias=11u, 3sigma of 40 samples | 0.81951 | 1.041 | bias and por schematics | met |
| PORN after 300 us with VDD held at 1.08 V, share of VDD, every mismatch sample, IBIAS 10 and 11 uA (project) | at least 90 | 99.974 | % | fast_hot ibias=10u sample 14 | 99.974 | 100 | bias and por schematics | met |
| highest PORN with IBIAS missing while VDD is above 0.5 V, share of VDD (project) | at most 10 | 0.001543 | % | fast_hot ibias=0 | 0.0003068 | 0.001543 | bias and por schematics | met |

Run: `.ci/run` with an empty HOME on a clean clone of commit bf040f2,
2026-12-23, whose `signoff run signoff/asaph_sense.toml` ran tt, slow_cold,
slow_hot and fast_hot, with 12 mismatch samples at tt for the offset and
supply-ripple rows, 40 at every corner with IBIAS at 10 and 11 uA for the
supply-good detector's threshold and low-supply rows, and the rows at CLK
duty 45 and 55 % and with the stators 15 % below and above nominal at every
corner. The detector's rows simulate the bias and por cells alone, from
their schematics. It ended in SIGNOFF
OPEN for the front end (only the listed noise and leakage rows failed, the
noise row stopping on the records of its locked limit as `signoff/pending`
says, and every planted fault was caught) and SIGNOFF PASS for the drawn
core. The gain and chain rows average whole frames, the demodulator's hold
included; the self-test row averages a whole frame with one plate enabled
for two frames in a row, where the sequencer alternates the plates, so a
tester reads the step from the settled cycles of each self-test frame
(asaph-sense datasheet, section 3.3). The logic rows ran at every corner,
each with the model parameters of its corner. The flow rows come from one
routed sequencer timed at the standard cells' slow and fast Liberty
corners. Noise is an estimate from .noise, since ngspice has no periodic
noise analysis.
The asaph-sense datasheet, section 5, gives every figure at every corner.

The drawn amplifier core has its own configuration, `signoff/ota.toml`. In
the same run `signoff run signoff/ota.toml` ended in SIGNOFF PASS: zero DRC
errors in the kit's KLayout deck, an LVS match (6854 um2), and the phase
margin of the extracted core in its loop bench as below.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| phase margin of the drawn amplifier's signal loop (deg) | at least 55 | 96.0 | 101.5 | 94.5 | 91.2 | extracted |

![Layout of the amplifier core](doc/ota_layout.png)

## 2 Use

Two commands cover normal use. The first is the main job, the whole chain
at tt with the sequencer acting through d_cosim, which prints the 5 fF step
as `step_pct`. The second runs every test.

```
make chain        # sequencer and front end demodulating a 5 fF step at tt
make test         # measurement tests, sequencer testbench, signoff run on each configuration
```

`make bench BENCH=noise CORNER=slow_hot` runs one bench at one corner while
designing. `make layout` draws the amplifier core into `build/layout/ota.gds`.
`make flow` routes the sequencer through the stock OpenROAD flow in
`build/flow` and runs the kit's KLayout DRC on its GDS, for the flow bench.
`make model-linearity` and `make model-noise` run the model alone, with its
parameters from the model bench's block decks at tt, and write
`build/model/linearity.dat` and `build/model/noise_spectrum.dat` (results in
the asaph-sense model records, sections 4 and 5). `make crossings` runs each
block's shortest bench at the crossings of the specification's ranges,
outside the sign-off run (results in asaph-sense range crossings). `make inputs`
moves the clock, duty cycle, edges and IBIAS one at a time at tt (results in
the datasheet, section 4). `make plots` remakes the datasheet's plots with
gnuplot, which it installs from Debian's packages where it is missing.
`make variant` runs the front end for a 200 fF sensor, outside CI (datasheet,
section 9). `.ci/run` installs what is missing, builds everything from
source, runs `make test` and prints the open items.

## 3 Tools

The project needs the tools below. Where the machine lacks one, `.ci/run`
installs Debian's package of it. Those packages are older than the versions
named here and have not been run with the project.

| Tool | Used for |
|---|---|
| IHP SG13G2 open PDK at `$PDK_ROOT/ihp-sg13g2` | device models, xschem symbols |
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3 with the kit's set-up | layout of the amplifier core |
| KLayout 0.30 Python module | EXTBlock over rppd in the layout, and the layout picture |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the sequencer in d_cosim and its testbenches |
| OpenROAD flow scripts at `$FLOW_HOME`, with OpenROAD, Yosys and KLayout | the sequencer's routed block, its timing and DRC |
| Tcl 8.6 with tcltest | measurement scripts and their tests |
| GNU make | builds and runs |
| gnuplot (Debian's gnuplot-nox) | the datasheet's plots, `make plots` only |
| signoff | the project's sign-off |

`signoff` runs the project's benches at the corners of the specification and
holds each figure to its locked limit. Its last line is the verdict. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, and `SIGNOFF FAIL` that something failed that
is not.

## 4 Layout of the project

The parts of the project are kept as follows.

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: driver, testcap, feedback, ota, bias, demod, por |
| `layout/` | Magic Tcl script of the amplifier core, and its GDS fix-up and picture scripts |
| `spice/afe.spice` | the front end above the leaf cells |
| `spice/sensor.spice` | bench model of the sensor, fixed and moving |
| `spice/sequencer.spice` | d_cosim wrapper of the sequencer |
| `rtl/sequencer.sv` | the sequencer |
| `model/` | real-number SystemVerilog model of the front end, one block a file |
| `tb/sequencer_tb.sv` | self-checking testbench of the sequencer, alone or driving the model |
| `tb/sequencer_reset_tb.sv` | power-up of the sequencer from unknown inputs, in every order of arrival |
| `flow/` | OpenROAD flow settings, SDC and timing script of the sequencer |
| `tb/sequencer_preset.sv` | the sequencer with its flops preset inside a reset, for the start-up bench |
| `tb/model_sweep_tb.sv`, `tb/model_noise_tb.sv` | the model on the demodulator bench's timing, and a long record with the sequencer |
| `benches/` | one ngspice deck per bench, and the bench control timing |
| `scripts/` | Tcl measurement scripts |
| `tests/` | tcltest tests of the scripts, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations (front end, drawn core, crossings), the locked limits and the open items |
| `doc/` | datasheet, design notes, design review, model records, crossings, run times, and the datasheet's plots |

## 5 Front-end ports

The front end (`afe`) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA +- 10 % reference current into the pin |
| CAR, RST, CLP, TDP, TDN, DEM, DEN | input | sequencer outputs |
| PM | output | carrier to the proof mass |
| SP, SN | input | stator connections |
| OUTP, OUTN | output | charge amplifier outputs, for test |
| VOP, VON | output | demodulated and filtered differential output |
| PORN | output | supply good, to the sequencer's POR_N |
