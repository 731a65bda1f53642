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
amplifier: a two-stage Miller OTA with a PMOS input pair, an rppd nulling
resistor and a differential-difference-pair CMFB, around 100 fF cap_cmim
feedback capacitors that a low-duty reset returns to VOCM every 24 cycles.
An inverted copy of the carrier cancels the stators' common-mode charge, so
the amplifier inputs stay at VOCM. A switching demodulator with an RC
low-pass returns the signal to baseband, 5 fF test capacitors give a
full-scale self-test, and a SystemVerilog sequencer times the reset, clamp,
demodulator hold and test pattern. A supply-good detector holds the
sequencer in its reset state until the supply can run the amplifier. The output is VOP - VON = Vc * dC / Cfb,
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

The table below is the `spec/table.md` that the sign-off run named under it
wrote in `build/signoff/asaph_sense`, copied unchanged. Every figure comes
from the schematic: no block is drawn yet, and each leaf cell is simulated
from its xschem netlist with junction areas and estimated wire loads. Rows
not met are listed, with their reason, in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 1 MHz, estimated from .noise | at most 5 | 10.475 | zF/rtHz | slow_hot | 7.8345 | 10.475 | missed on the schematic |
| demodulated output for a 5 fF delta C, as a share of Vc * delta C / Cfb | at least 95, at most 105 | 96.08 | % | fast_hot | 96.08 | 99.789 | met on the schematic |
| self-test step as a share of Vc * Ctest / Cfb | at least 95, at most 105 | 98.229 | % | slow_hot | 98.229 | 98.507 | met on the schematic |
| input-referred offset under mismatch, no trim | at least -0.5, at most 0.5 | -0.44429 | fF | tt, 3sigma of 12 samples | -0.44429 | 0.38209 | met on the schematic |
| 50 kHz tone at the demodulator output before the low-pass, for 10 mV at 1.05 MHz on VDD, delta C = 0 | at most 100 | 22.051 | uV | tt, 3sigma of 12 samples | -10.37 | 22.051 | met on the schematic |
| phase margin of the signal loop with sensor and feedback load | at least 55 | 95.676 | deg | fast_hot | 95.676 | 109.89 | met on the schematic |
| phase margin of the common-mode feedback loop | at least 55 | 58.888 | deg | fast_hot | 58.888 | 77.888 | met on the schematic |
| phase margin with the reset switches closed (feedback factor near 1), differential and common mode, the lower of the two | at least 45 | 47.115 | deg | fast_hot | 47.115 | 56.573 | met on the schematic |
| output common mode from VOCM at the end of the first reset, worst of slow and fast supply ramps and an all-high start | at most 20 | 11.529 | mV | fast_hot | 0.10563 | 11.529 | met on the schematic |
| average supply current in operation, bias current included | at most 0.5 | 0.45291 | mA | tt | 0.45291 | 0.45291 | met on the schematic |
| charge amplifier settles to 0.1 % after a carrier edge | at most 100 | 355.07 | ns | fast_hot | 42.737 | 355.07 | missed on the schematic |
| whole chain with the sequencer acting, typical corner: 5 fF step as a share of Vc * delta C / Cfb | at least 95, at most 105 | 98.383 | % | tt | 98.383 | 98.383 | met on the schematic |
| whole chain with the sequencer acting: 5 fF step as a share of Vc * delta C / Cfb | at least 95, at most 105 | 96.225 | % | fast_hot | 96.225 | 99.761 | met on the schematic |
| model against transistors on the 5 fF step, model parameters from block runs at the same corner | at most 3 |  | % |  |  |  | not measured |
| worked noise budget against the .noise estimate | at most 10 |  | % |  |  |  | not measured |
| self-checking testbench of the sequencer around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| routing and DRC violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| input-referred noise at the sensor's Brownian floor | at most 3.5 | 10.475 | zF/rtHz | slow_hot | 7.8345 | 10.475 | missed on the schematic (stretch) |
| 10 mV at 1.05 MHz on VDD against the 50 kHz tone at the demodulator output | at least 55 | 45.674 | dB | tt, 3sigma of 12 samples | 45.674 | 89.454 | missed on the schematic (stretch) |
| net leakage into each input node, PM held high and held low | at most 13 | 144.52 | pA | fast_hot | 13.485 | 144.52 | missed on the schematic |

Run: `signoff run signoff/asaph_sense.toml` on commit 77db41b, 2026-12-22,
at the corners tt, slow_cold, slow_hot and fast_hot, with 12 mismatch samples
at tt for the offset and supply-ripple rows. Noise is an estimate from
.noise, since ngspice has no periodic noise analysis.

## 2 Use

Two commands cover normal use. The first is the main job, the whole chain
at tt with the sequencer acting through d_cosim, which prints the 5 fF step
as `step_pct`. The second runs every test.

```
make chain        # sequencer and front end demodulating a 5 fF step at tt
make test         # measurement tests, sequencer testbench, signoff run on each configuration
```

`make bench BENCH=noise CORNER=slow_hot` runs one bench at one corner while
designing. `.ci/run` installs what is missing, builds everything from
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
| Icarus Verilog 13 (`iverilog`, `vvp`) | the sequencer in d_cosim and its testbench |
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
| `spice/afe.spice` | the front end above the leaf cells |
| `spice/sensor.spice` | bench model of the sensor, fixed and moving |
| `spice/sequencer.spice` | d_cosim wrapper of the sequencer |
| `rtl/sequencer.sv` | the sequencer |
| `tb/sequencer_tb.sv` | self-checking testbench of the sequencer |
| `tb/sequencer_preset.sv` | the sequencer with its flops preset inside a reset, for the start-up bench |
| `benches/` | one ngspice deck per bench, and the bench control timing |
| `scripts/` | Tcl measurement scripts |
| `tests/` | tcltest tests of the scripts, and planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design notes, design review and run times |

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
