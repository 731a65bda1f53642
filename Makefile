# ----------------------------------------------------------------------------
# Makefile -- netlists, sequencer build, benches and sign-off
# ----------------------------------------------------------------------------

PDK      := ihp-sg13g2
export PDK

CELLS    := driver testcap feedback ota bias demod por
CONFIGS  := $(wildcard signoff/*.toml)
CONFIG   ?= signoff/asaph_sense.toml
BENCH    ?= chain
CORNER   ?= tt

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/%.spice)
VARIANT  := $(CELLS:%=build/200ff/%.spice)
PYTHON   ?= $(or $(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists rtl layout model model-linearity model-noise flow logic-check bench chain \
        signoff crossings variant inputs plots test clean

all: netlists rtl layout model flow

# ----------------------------------------------------------------------------
# Leaf cell netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS) $(VARIANT)

# xschem leaves no netlist where HOME has no .xschem folder
build/%.spice: xschem/%.sch | build
	@mkdir -p "$(HOME)/.xschem"
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "error: $@ has devices that xschem did not find"; rm -f $@; exit 1; }

build:
	mkdir -p build

# Cells of the 200 fF variant: its own driver, feedback and demodulator,
# renamed to the cells that the front end instantiates, and the other cells
# as they are.
VARIANT_OWN := driver feedback demod

define variant_cell
build/200ff/$(1).spice: xschem/$(1)_200ff.sch | build
	@mkdir -p "$$(HOME)/.xschem" build/200ff
	$$(XSCHEM) -o build/200ff -N $(1)_200ff.spice $$<
	sed -e 's/^\.subckt $(1)_200ff /.subckt $(1) /' build/200ff/$(1)_200ff.spice > $$@
	@rm -f build/200ff/$(1)_200ff.spice
	@grep -q '^\.subckt $(1) ' $$@ || { echo "error: $$@ holds no .subckt $(1)"; rm -f $$@; exit 1; }
endef
$(foreach cell,$(VARIANT_OWN),$(eval $(call variant_cell,$(cell))))

build/200ff/%.spice: build/%.spice
	@mkdir -p build/200ff
	cp $< $@

# ----------------------------------------------------------------------------
# Layout of the amplifier core
# ----------------------------------------------------------------------------

layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl layout/extblock.py | build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@! grep -q '^Error' build/layout.log || { grep '^Error' build/layout.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------

rtl: build/sequencer.vvp build/sequencer_preset.vvp

build/sequencer.vvp: rtl/sequencer.sv | build
	iverilog -g2012 -o $@ $<

# sequencer powering up in cycle 1 of a frame, for the start-up bench
build/sequencer_preset.vvp: tb/sequencer_preset.sv rtl/sequencer.sv | build
	iverilog -g2012 -s sequencer_preset -o $@ $^

# ----------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ----------------------------------------------------------------------------

# routed block in build/flow and the kit's KLayout DRC of its GDS
flow: build/flow/built

build/flow/built: rtl/sequencer.sv $(wildcard flow/*) scripts/flow.tcl
	@test -n "$(FLOW_HOME)" || { echo "error: FLOW_HOME is not set"; exit 1; }
	tclsh scripts/flow.tcl build

# ----------------------------------------------------------------------------
# Sequencer testbenches
# ----------------------------------------------------------------------------

# self-checking cycle testbench at the design's frame length and at
# OTHER_FRAME; each run prints PASS or FAIL with a count
OTHER_FRAME := 32

logic-check: rtl/sequencer.sv tb/sequencer_tb.sv | build
	iverilog -g2012 -o build/sequencer_tb.vvp tb/sequencer_tb.sv rtl/sequencer.sv
	iverilog -g2012 -DOTHER_FRAME=$(OTHER_FRAME) -o build/sequencer_tb_other.vvp \
	  tb/sequencer_tb.sv rtl/sequencer.sv
	vvp -n build/sequencer_tb.vvp | tee build/sequencer_tb.log
	vvp -n build/sequencer_tb_other.vvp | tee build/sequencer_tb_other.log
	@grep -qx PASS build/sequencer_tb.log
	@grep -qx PASS build/sequencer_tb_other.log

# ----------------------------------------------------------------------------
# Real-number model of the front end
# ----------------------------------------------------------------------------

MODEL_SOURCES := model/afe_plusargs.sv model/afe_driver.sv model/afe_testcap.sv \
                 model/afe_charge_amp.sv model/afe_demod.sv model/afe_model.sv
MODEL_DECKS   := benches/model_cells.sp benches/model_amp.sp benches/model_loop.sp \
                 benches/demod.sp benches/controls.spice spice/afe.spice spice/sensor.spice
SEED          ?= 1

# the model alone and inside each of its testbenches
model: build/model/afe_model.vvp build/model/model_sweep_tb.vvp build/model/model_noise_tb.vvp

build/model/afe_model.vvp: $(MODEL_SOURCES) | build
	@mkdir -p build/model
	iverilog -g2012 -s afe_model -o $@ $(MODEL_SOURCES)

build/model/model_sweep_tb.vvp: $(MODEL_SOURCES) tb/model_sweep_tb.sv | build
	@mkdir -p build/model
	iverilog -g2012 -s model_sweep_tb -o $@ $^

build/model/model_noise_tb.vvp: $(MODEL_SOURCES) rtl/sequencer.sv tb/model_noise_tb.sv | build
	@mkdir -p build/model
	iverilog -g2012 -s model_noise_tb -o $@ $^

# Model parameters from the model bench's block decks at tt. The records
# below run on the model alone, outside CI.
build/model/parameters_tt.log: $(MODEL_SOURCES) $(MODEL_DECKS) scripts/model.tcl \
                               $(NETLISTS) build/layout/ota.gds
	@mkdir -p build/model
	signoff sim $(CONFIG) model --corner tt > $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

model-linearity: model build/model/parameters_tt.log
	tclsh scripts/model.tcl linearity build/model/parameters_tt.log build/model/linearity.dat

model-noise: model build/model/parameters_tt.log
	tclsh scripts/model.tcl noise build/model/parameters_tt.log $(SEED) build/model/noise_spectrum.dat

# ----------------------------------------------------------------------------
# Benches and sign-off
# ----------------------------------------------------------------------------

# one bench at one corner, while designing
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole chain at tt, printing the 5 fF step
chain: all
	signoff sim $(CONFIG) chain --corner tt

signoff: all
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml|*.benches.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# The front end for a 200 fF sensor, with the same locked limits, outside
# the sign-off run of CI until its rows are closed.
variant: all
	signoff run signoff/variants/asaph_sense_200ff.toml --out build/signoff/asaph_sense_200ff

# Each block's shortest bench at the crossings of the specification's ranges,
# outside the sign-off run. The summary is kept in build/crossings.log.
CROSS_CONFIG  := signoff/crossings/asaph_sense_crossings.toml
CROSS_CORNERS := slow_cold,fast_hot_low,slow_cold_fast_rc,fast_hot_slow_rc
CROSS_BENCHES := stability noise settle demod selftest supply startup

crossings: all
	signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --out build/crossings 2>&1 | tee build/crossings.log

# The main figures at tt against the clock, the reference current and the
# supply ramp that the front end is given, outside the sign-off run. The
# nominal point is the sign-off run's own; the start-up bench prints each
# supply ramp on its own line.
INPUT_SWEEPS := clk_period=0.8u,1.25u clk_duty=0.4,0.6 clk_edge=5n,20n ibias=8u,12u

inputs: all
	rm -rf build/inputs
	mkdir -p build/inputs
	for sweep in $(INPUT_SWEEPS); do \
	  signoff sim $(CONFIG) demod supply --corner tt --at $$sweep -j 2 \
	    --out build/inputs/$${sweep%%=*} > build/inputs/$${sweep%%=*}.log 2>&1; \
	done; true
	signoff sim $(CONFIG) noise settle --corner tt --at ibias=8u,12u -j 2 \
	  --out build/inputs/ibias_noise > build/inputs/ibias_noise.log 2>&1; true
	@# a row missed off the nominal point is a result; a bench without figures is not
	@for sweep in $(INPUT_SWEEPS); do for bench in demod supply; do \
	  test $$(grep -c "^$$bench tt $${sweep%%=*}=[^ :]*: [a-z_0-9]*=" build/inputs/$${sweep%%=*}.log) -eq 2 || \
	    { echo "error: $$bench gave no figures for $$sweep"; exit 1; }; done; done
	@for bench in noise settle; do \
	  test $$(grep -c "^$$bench tt ibias=[^ :]*: [a-z_0-9]*=" build/inputs/ibias_noise.log) -eq 2 || \
	    { echo "error: $$bench gave no figures for ibias"; exit 1; }; done
	grep -h '^[a-z]* tt ' build/inputs/*.log

# Datasheet plots, committed as doc/*.png. The noise spectrum and the step
# come from one run of the noise and chain benches at tt, the transfer curve
# and the baseband spectrum from the model's records.
PLOT_SOURCE = $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)

plots: all model-linearity model-noise
	@command -v gnuplot >/dev/null 2>&1 || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }
	rm -rf build/plots
	@# The noise row is missed at tt, so the verdict is not the plots' concern,
	@# but each bench must have measured its row.
	signoff sim $(CONFIG) noise chain --corner tt -j 2 --out build/plots \
	  > build/plots.log 2>&1; true
	@for row in noise chain; do \
	  grep -Eq "^row $$row, (met|missed) " build/plots.log || \
	    { cat build/plots.log; echo "error: the $$row row was not measured"; exit 1; }; \
	done
	tclsh scripts/plots.tcl spectrum build/plots/spec/noise/tt/noise_spectrum.dat \
	  doc/noise_spectrum.png "noise bench at tt, commit $(PLOT_SOURCE)"
	tclsh scripts/plots.tcl step build/plots/spec/chain/tt/chain_vout.dat \
	  doc/step_response.png "chain bench at tt, commit $(PLOT_SOURCE)"
	tclsh scripts/plots.tcl transfer build/model/linearity.dat \
	  doc/transfer_curve.png "make model-linearity, commit $(PLOT_SOURCE)"
	tclsh scripts/plots.tcl baseband build/model/noise_spectrum.dat \
	  doc/baseband_noise.png "make model-noise, commit $(PLOT_SOURCE)"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory logic-check
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build spec
