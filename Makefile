SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/pemtagcam.toml
BLOCKS_CONFIG := signoff/pemtagcam_blocks.toml

CELLS := rhcam_cell rhcam_tcell bl_eqwd bl_bias sl_driver search_timing ml_precharge sense_latch ref_ladder
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists deps test pattern signoff clean layout crossings

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/gds/rhcam_tile.gds

# magic keeps running on a script error, so the GDS is removed first and checked after
build/gds/rhcam_tile.gds: layout/rhcam_tile.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	cd build/layout && TILE_GDS=../gds/rhcam_tile.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/rhcam_tile.tcl </dev/null > rhcam_tile.log 2>&1
	@grep -E '^(homologous_um|cell_um|tile_um|magic_drc) =' build/layout/rhcam_tile.log
	@test -s $@ || { echo "no GDS for rhcam_tile, see build/layout/rhcam_tile.log"; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps netlists rtl layout
	$(PYTHON) -m pytest -q tests

pattern: deps netlists rtl layout
	signoff sim $(CONFIG) pattern --corner tt

signoff: deps netlists rtl layout
	signoff run $(CONFIG)
	signoff run $(BLOCKS_CONFIG)

# outside CI, each block's shortest bench at the crossings of the ranges, on two cores
crossings: deps netlists rtl
	signoff run crossings/crossings.toml -j 2 --out build/crossings

clean:
	rm -rf build

IVERILOG ?= iverilog -g2012
CONTROL_RTL := rtl/pemtagcam_ctrl.sv
TRIM_RTL := rtl/pemtagcam_trim.sv $(CONTROL_RTL)
LOGIC_RTL := rtl/pemtagcam_logic.sv $(TRIM_RTL) rtl/pemtagcam_model.sv

.PHONY: rtl

rtl: build/rtl/trim_levels.vvp build/rtl/pemtagcam_trim_tb.vvp build/rtl/pattern_host.vvp build/rtl/power_host.vvp build/rtl/trim_host.vvp \
	build/rtl/pemtagcam_logic_tb.vvp build/rtl/pemtagcam_logic_reset_tb.vvp

build/rtl/trim_levels.vvp: tb/trim_levels.sv rtl/pemtagcam_logic.sv rtl/pemtagcam_model.sv $(TRIM_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/pemtagcam_trim_tb.vvp: tb/pemtagcam_trim_tb.sv $(TRIM_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/pattern_host.vvp: benches/pattern_host.sv benches/bench_clock.sv $(CONTROL_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/power_host.vvp: benches/power_host.sv benches/bench_clock.sv $(CONTROL_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/trim_host.vvp: benches/trim_host.sv benches/bench_clock.sv $(TRIM_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

MODEL_RTL := rtl/pemtagcam_model.sv

rtl: build/rtl/pemtagcam_model_tb.vvp

build/rtl/pemtagcam_model_tb.vvp: tb/pemtagcam_model_tb.sv benches/bench_clock.sv $(MODEL_RTL) $(CONTROL_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/pemtagcam_logic_tb.vvp: tb/pemtagcam_logic_tb.sv benches/bench_clock.sv $(LOGIC_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

build/rtl/pemtagcam_logic_reset_tb.vvp: tb/pemtagcam_logic_reset_tb.sv $(LOGIC_RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $^

# logic top through the stock OpenROAD flow
.PHONY: flow
flow:
	bash flow/flow.sh
