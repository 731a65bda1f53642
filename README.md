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
the amplifier inputs stay at VOCM. A switching demodulator with an RC
low-pass returns the signal to baseband, 5 fF test capacitors give a
full-scale self-test, and a SystemVerilog sequencer times the reset, clamp,
demodulator hold and test pattern. A supply-good detector holds the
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
| input-referred noise at 1 MHz, estimated from .noise | at most 5 | 11.701 | zF/rtHz | slow_hot | 8.6085 | 11.701 | core extracted | missed |
| demodulated output for a 5 fF delta C, as a share of Vc * delta C / Cfb | 95 to 105 | 97.529 | % | fast_hot | 97.529 | 100.28 | core extracted | met |
| self-test step as a share of Vc * Ctest / Cfb | 95 to 105 | 98.821 | % | slow_hot | 98.821 | 99.307 | core extracted | met |
| input-referred offset under mismatch, no trim | -0.5 to 0.5 | -0.45034 | fF | tt, 3sigma of 12 samples | -0.45034 | 0.35205 | core extracted | met |
| 50 kHz tone at the demodulator output before the low-pass, for 10 mV at 1.05 MHz on VDD | at most 100 | 19.947 | uV | tt, 3sigma of 12 samples | -5.3035 | 19.947 | core extracted | met |
| phase margin of the signal loop with sensor and feedback load | at least 55 | 91.211 | deg | fast_hot | 91.211 | 101.49 | core extracted | met |
| phase margin of the common-mode feedback loop | at least 55 | 61.362 | deg | fast_hot | 61.362 | 74.506 | core extracted | met |
| phase margin with the reset switches closed, the lower of differential and common mode | at least 45 | 50.055 | deg | fast_hot | 50.055 | 66.353 | core extracted | met |
| output common mode from VOCM at the end of the first reset, worst of every start | at most 20 | 5.2964 | mV | fast_hot | 1.019 | 5.2964 | core extracted | met |
| average supply current in operation, bias current included | at most 0.5 | 0.46416 | mA | tt | 0.46416 | 0.46416 | core extracted | met |
| charge amplifier settles to 0.1 % after a carrier edge | at most 100 | 29.49 | ns | slow_hot | 24.848 | 29.49 | core extracted | met |
| whole chain with the sequencer acting, typical corner | 95 to 105 | 98.981 | % | tt | 98.981 | 98.981 | core extracted | met |
| whole chain with the sequencer acting, every corner | 95 to 105 | 97.51 | % | fast_hot | 97.51 | 100.31 | core extracted | met |
| model against transistors on the 5 fF step | at most 3 | | % | | | | | not built |
| worked noise budget against the .noise estimate | at most 10 | | % | | | | | not built |
| self-checking testbench of the sequencer around the model | at most 0 | | | | | | | not built |
| unknown outputs after reset in Icarus | at most 0 | | | | | | | not built |
| setup and hold slack at the slow and fast corners, 5 % derate | at least 0 | | ns | | | | | not built |
| routing and DRC violations of the routed sequencer | at most 0 | | | | | | | not built |
| input-referred noise at the sensor's Brownian floor (stretch) | at most 3.5 | 11.701 | zF/rtHz | slow_hot | 8.6085 | 11.701 | core extracted | missed |
| supply rejection, 10 mV at 1.05 MHz against the 50 kHz tone (stretch) | at least 55 | 38.783 | dB | tt, 3sigma of 12 samples | 38.783 | 92.13 | core extracted | missed |
| net leakage into each input node, PM held high and held low (project) | at most 13 | 57.794 | pA | fast_hot | 4.6804 | 57.794 | core extracted | missed |
| input common mode after the reset, from VOCM (project) | -20 to 20 | -8.4727 | mV | fast_hot | -8.4727 | 2.3858 | core extracted | met |
| first-stage margin over vdss through the uncancelled carrier step (project) | at least 0 | 55.236 | mV | slow_cold | 55.236 | 55.236 | core extracted | met |
| drift of the input common mode over one whole frame (project) | at most 10 | 3.701 | mV | fast_hot | 0.26363 | 3.701 | core extracted | met |
| smallest first-stage margin over vdss, reset open (project) | at least 50 | 67.111 | mV | slow_hot | 67.111 | 108.6 | core extracted | met |
| smallest first-stage margin over vdss, reset closed (project) | at least 50 | 67.113 | mV | slow_hot | 67.113 | 108.58 | core extracted | met |

Run: `signoff run signoff/asaph_sense.toml` on commit 768b24d, 2026-12-22,
at tt, slow_cold, slow_hot and fast_hot, with 12 mismatch samples at tt for
the offset and supply-ripple rows. The two first-stage margin rows were
added in the next commit, 0e51f44, whose circuits are the same, and their
figures come from `signoff sim signoff/asaph_sense.toml margins` on it.
Noise is an estimate from .noise, since ngspice has no periodic noise
analysis.

The drawn amplifier core has its own configuration, `signoff/ota.toml`. On
commit 0e51f44 `signoff run signoff/ota.toml` ends in SIGNOFF PASS: zero
DRC errors in the kit's KLayout deck, an LVS match (6854 um2), and the
phase margin of the extracted core in its loop bench as below.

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
`doc/model_records.rst`). `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside the sign-off run (results in
`doc/crossings.rst`). `.ci/run` installs what is missing, builds everything from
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
| `doc/` | design notes, design review, noise budget, crossings, run times and the layout picture |

## 5 Front-end ports

The front end (`afe`) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA reference current into the pin |
| CAR, RST, CLP, TDP, TDN, DEM, DEN | input | sequencer outputs |
| PM | output | carrier to the proof mass |
| SP, SN | input | stator connections |
| OUTP, OUTN | output | charge amplifier outputs, for test |
| VOP, VON | output | demodulated and filtered differential output |
| PORN | output | supply good, to the sequencer's POR_N |
