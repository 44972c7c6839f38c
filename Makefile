# Soalume build and test

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup model model-sweeps sequencer layout core-png crossings plots test pytest signoff demo clean

all: sequencer model layout

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

sequencer: build/spice/soalume_sequencer.sp

model: build/model/soalume.osdi

build/model/soalume.osdi: model/soalume.va
	mkdir -p build/model
	openvaf $< -o $@

build/rtl/soalume_sequencer.v: rtl/soalume_sequencer.sv rtl/synth.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

build/spice/soalume_sequencer.sp: build/rtl/soalume_sequencer.v soalume/netlist.py
	mkdir -p build/spice
	$(PYTHON) -m soalume.netlist $< -o $@

# The layout scripts need KLayout's Python module.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/gds/soalume_core.gds

build/gds/soalume_core.gds: layout/soalume_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/soalume_core.py $@

core-png: build/gds/soalume_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py core $< doc/soalume_core.png

# sequencer through the stock OpenROAD flow
.PHONY: flow sequencer-png
SEQUENCER_GDS := build/flow/results/sky130hd/soalume_sequencer/base/6_final.gds

flow:
	$(PYTHON) flow/run_flow.py

$(SEQUENCER_GDS): rtl/soalume_sequencer.sv flow/config.mk flow/soalume_sequencer.sdc
	$(PYTHON) flow/run_flow.py

sequencer-png: $(SEQUENCER_GDS)
	$(KLAYOUT_PYTHON) layout/plot_layout.py sequencer $< doc/soalume_sequencer.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

demo: all
	signoff sim signoff/soalume.toml function --corner tt
	$(PYTHON) -m soalume.show build/signoff/soalume.sim.function/spec/function/tt/function.dat

# model-sweeps-CORNER writes one corner's record. Every record is written, failed points too, before
# make reports a failure.
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEPS := build/model_sweeps

model-sweeps: all
	@status=0; for corner in $(SWEEP_CORNERS); do $(MAKE) --no-print-directory model-sweeps-$$corner || status=1; done; \
	  $(PYTHON) -m soalume.sweeps collect doc/model_sweeps.md $(foreach corner,$(SWEEP_CORNERS),$(SWEEPS)/$(corner).json) \
	  || status=1; exit $$status

model-sweeps-%: all
	mkdir -p $(SWEEPS)
	-signoff sim signoff/soalume.toml model --corner $* --out $(SWEEPS)/$*/model -j 1
	-signoff sim signoff/soalume.toml delay --corner $* --out $(SWEEPS)/$*/delay -j 1
	$(PYTHON) -m soalume.sweeps corner $* $(SWEEPS)/$*/model/spec/model/$*/command.log \
	  $(SWEEPS)/$*/delay/spec/delay/$*/post.log $(SWEEPS)/$*.json

# once before the corners count as closed; the results are in doc/crossings.md
CROSSINGS := ss_m40_1v62,ss_m40_1v98,ss_105_1v62,ss_105_1v98,ff_m40_1v62,ff_m40_1v98,ff_105_1v62,ff_105_1v98,ff_105_1v98_rchigh,ss_m40_1v62_rclow

crossings: all
	mkdir -p build/crossings
	for bench in core_cmp core_trip timer sequencer frontend_dc bias; do \
	  signoff sim benches/crossings.toml $$bench --corner tt,$(CROSSINGS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log || exit 1; done
	signoff sim benches/crossings.toml stability --corner tt,$(CROSSINGS) --at iph=1n,10n,100n,1u,7.5u \
	  --out build/crossings/stability > build/crossings/stability.log
	signoff sim signoff/soalume.toml mismatch --corner ss_cold,ff_hot --samples 30 --out build/crossings/mismatch \
	  > build/crossings/mismatch.log

# Datasheet plots, outside CI. Each run leaves a stamp (NAME.cpu), so a second make only draws again.
# Run it without make -j, because every run already keeps two simulations going.
PLOT_RUNS := trim delay wakeup supply powerdown
PLOT_INPUTS := build/spice/soalume_sequencer.sp build/model/soalume.osdi build/gds/soalume_core.gds \
  $(wildcard spice/*.sp benches/lib/*.sp) signoff/soalume.toml signoff/soalume.limits.toml benches/plots.toml

plots: $(PLOT_RUNS:%=build/plots/%.cpu)
	$(PYTHON) -m soalume.plots draw build/plots doc

build/plots/trim.cpu: soalume/trim.py soalume/measure.py
build/plots/delay.cpu build/plots/wakeup.cpu: soalume/bench.py soalume/measure.py
build/plots/%.cpu: $(PLOT_INPUTS)
	$(PYTHON) -m soalume.plots run build/plots $*

build/plots/delay.cpu: benches/delay.sp
build/plots/wakeup.cpu: benches/wakeup.sp
build/plots/supply.cpu: benches/supply.sp
build/plots/powerdown.cpu: benches/powerdown.sp

clean:
	rm -rf build
