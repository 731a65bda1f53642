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
feedback capacitors that a low-duty reset returns to VOCM every 256 cycles.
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

The table below is the `spec/table.md` of the sign-off run named under it,
copied unchanged. Every figure comes from the schematic: no block is drawn
yet, and each leaf cell is simulated from its xschem netlist with junction
areas and estimated wire loads. Rows not met are listed, with their reason,
in `signoff/pending`.

RESULTS-TABLE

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
installs Debian's package of it.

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
