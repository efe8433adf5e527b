PYTHON ?= python3
XSCHEMRC := design/xschemrc
CONFIG := signoff/squall.toml

SCHEMATICS := $(wildcard design/*.sch)
NETLISTS := $(patsubst design/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists logic test sim signoff clean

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
