PYTHON ?= python3
XSCHEMRC := design/xschemrc
CONFIG := signoff/squall.toml

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic lines test sim signoff fmax-sweep review-runs clean

all: netlists logic

netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# logic
# sar_ctrl_cosim.vvp is the image that d_cosim loads in ngspice
LOGIC_IMAGES := build/logic/sar_ctrl_cosim.vvp build/logic/tb_sar_ctrl.vvp build/logic/tb_reset.vvp

logic: $(LOGIC_IMAGES)

build/logic/%.vvp: logic/%.sv logic/sar_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s $* -o $@ $^

# tests
test: netlists logic
	$(PYTHON) -m pytest -q tests

# feed lines, generated and committed
lines:
	$(PYTHON) design/lines.py design/lines.spice

# main job: the whole circuit at tt, from reset through the search
sim: netlists logic
	signoff sim $(CONFIG) whole --corner tt --samples 0

# every check of every configuration
signoff: netlists logic
	signoff run $(CONFIG)

# recorded gate-feed width sweep (design review R7)
fmax-sweep: netlists
	signoff sim benches/records.toml fmax_sweep --corner tt

# recorded runs of the design review: code sweep at every corner (R2), RF phase moved (R4),
# target 6 dB down at ss_hot (R6)
review-runs: netlists logic
	signoff sim benches/records.toml code_sweep
	signoff sim benches/records.toml whole_phase --corner tt --samples 0
	signoff sim benches/records.toml whole_6db --corner ss_hot --samples 0

# datasheet curves from the tt runs of the latest signoff run, drawn into doc
PLOTS_RUN := build/signoff/squall/spec

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py --pa-comp $(PLOTS_RUN)/pa_comp/tt/pa_comp.raw \
		--rf-sp-port1 $(PLOTS_RUN)/rf_sp/tt/rf_sp_port1.raw --rf-sp-port2 $(PLOTS_RUN)/rf_sp/tt/rf_sp_port2.raw \
		--whole $(PLOTS_RUN)/whole/tt/whole.raw \
		--target-dbm $$(sed -n 's/^target_dbm = //p' $(PLOTS_RUN)/whole/tt/command.log) --out doc
