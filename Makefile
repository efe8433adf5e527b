PYTHON ?= python3
XSCHEMRC := design/xschemrc
CONFIG := signoff/squall.toml

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic lines test sim signoff fmax-sweep review-runs clean

all: netlists logic model layout

netlists: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@

clean:
	rm -rf build

# logic
# sar_ctrl_cosim.vvp is the image that d_cosim loads in ngspice
LOGIC_IMAGES := build/logic/sar_ctrl_cosim.vvp build/logic/tb_sar_ctrl.vvp build/logic/tb_reset.vvp \
	build/logic/tb_search.vvp

logic: $(LOGIC_IMAGES)

build/logic/%.vvp: logic/%.sv logic/sar_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -s $* -o $@ $^

build/logic/tb_search.vvp: logic/tb_search.sv logic/analog_response.sv logic/analog_response_tt.svh \
		logic/sar_ctrl.sv
	@mkdir -p build/logic
	iverilog -g2012 -I logic -s tb_search -o $@ $(filter %.sv,$^)

# envelope model; the model bench compiles its own copy into its run folder
.PHONY: model
model: build/model/pa_env.osdi

build/model/pa_env.osdi: model/pa_env.va
	@mkdir -p build/model
	openvaf $< -o $@

# tests
test: netlists logic model
	$(PYTHON) -m pytest -q tests

# search logic through the stock OpenROAD flow, as the flow bench runs it
.PHONY: flow
flow:
	@mkdir -p build/flow
	SIGNOFF_DIR=$(abspath build/flow) $(PYTHON) benches/flow.py

# drawn gate switch, power cell and feed metal, GDS into build/layout
.PHONY: layout layout-png
layout:
	@rm -f build/layout/pa_core.gds build/layout/pa_core_cs.gds build/layout/pa_feed.gds \
		build/layout/pa_core.spice build/layout/pa_core_cs.spice build/layout/pa_feed.spice \
		build/layout/seg_sw.gds
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/seg_sw.tcl < /dev/null
	@test -s build/layout/seg_sw.gds
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/pa_core.tcl < /dev/null
	@test -s build/layout/pa_core.gds && test -s build/layout/pa_core_cs.gds && test -s build/layout/pa_feed.gds
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/extract.tcl < /dev/null
	$(PYTHON) layout/merge_fingers.py build/layout/pa_core_fingers.spice build/layout/pa_core.spice pa_core
	$(PYTHON) layout/merge_fingers.py build/layout/pa_core_cs_fingers.spice build/layout/pa_core_cs.spice pa_core_cs
	$(PYTHON) layout/merge_fingers.py build/layout/pa_feed_fingers.spice build/layout/pa_feed.spice pa_feed

# the picture needs the klayout module, which $(PYTHON_EXE) has
PYTHON_EXE ?= python3
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/layout/pa_feed.gds doc/layout.png

# feed lines, generated and committed
lines:
	$(PYTHON) design/lines.py design/lines.spice

# main job: the whole circuit at tt, from reset through the search
sim: netlists logic layout
	signoff sim $(CONFIG) whole --corner tt --samples 0

# every check of every configuration
signoff: netlists logic layout
	signoff run $(CONFIG)

# recorded gate-feed width sweep (design review R7)
fmax-sweep: netlists layout
	signoff sim benches/records.toml fmax_sweep --corner tt

# recorded runs of the design review: code sweep at every corner (R2), RF phase moved (R4),
# target 6 dB down at ss_hot (R6)
review-runs: netlists logic layout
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

# recorded crossings of the supply and temperature ranges, and of passives against
# transistors; code_step joins once the sign-off configuration has it
CROSSINGS := ff_hot_low,ss_cold_high,tt_low,tt_high,ff_hot_rc_high,ff_cold_rc_high,ss_hot_rc_low,ss_cold_rc_low
CROSSING_BENCHES := rf_sp pa_comp detcmp $(if $(shell grep -s 'name = "code_step"' $(CONFIG)),code_step)

.PHONY: crossings
crossings: netlists logic layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 2 --out build/crossings

# recorded stability sweep, rf_sp's deck from 0.01 to 60 GHz
.PHONY: mu-sweep
mu-sweep: netlists layout
	signoff sim benches/records.toml rf_sp_wide --corner tt,ff_cold -j 2

# recorded large-signal run of seg_sw at ss_cold (design review R1)
.PHONY: r1
r1: netlists layout
	signoff sim benches/records.toml r1_seg_sw --corner ss_cold

# recorded CW check of pa_comp's stepped input at tt, ss_hot and ff_hot
.PHONY: pa-comp-cw
pa-comp-cw: netlists layout
	signoff sim benches/records.toml pa_comp_cw --corner tt,ss_hot,ff_hot -j 2 --out build/pa_comp_cw

# recorded thin-oxide stress over the search at the fast corners
.PHONY: stress-record
stress-record: netlists logic layout
	signoff sim benches/records.toml whole_stress --corner ff_hot,ff_cold -j 2 --out build/whole_stress

# recorded absolute maximum input drive at every corner
.PHONY: abs-max
abs-max: netlists layout
	signoff sim benches/records.toml abs_max -j 2 --out build/abs_max

# recorded envelope-model runs at every corner: trim error every 0.02 dB, AM-AM and AM-PM
.PHONY: model-record
model-record: netlists logic model layout
	signoff sim benches/records.toml model_record -j 2 --out build/model_record
	$(PYTHON) doc/model_record.py build/model_record/spec/model_record --out doc

# the logic bench's analog parameters, generated from the model bench at tt and committed
.PHONY: logic-params
logic-params: netlists logic model layout
	signoff sim $(CONFIG) model --corner tt --out build/logic_params
	$(PYTHON) benches/model_svh.py build/logic_params/spec/model/tt/command.log \
		"make logic-params (signoff sim signoff/squall.toml model --corner tt)"
