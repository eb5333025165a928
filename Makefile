# SLATE: `make` builds the library, `make check` runs the tests and the whole sign-off.

CELLS := inv_1 inv_2 buf_2 tap_1 conb_1 th12_1 th22_1 th23w2_1 th33_1 fill_1 fill_2
# generator cases that are no library cells yet
CASES := th23_1 th33_1 th22_frozen th23w2_folded_ratio th23w2_folded_centred th23w2_form14_folded_ratio th23w2_form14_folded_centred
# sizing-study variants, drawn and extracted but never part of the library
STUDY := $(patsubst study/%.spice,%,$(wildcard study/*.spice))

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder of the SKY130 PDK)
endif
ifndef FLOW_HOME
$(error FLOW_HOME must name the flow folder of the OpenROAD flow scripts)
endif
PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CARGO ?= cargo
SLATEGEN := gen/target/release/slategen
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
GEN_SOURCES := $(wildcard gen/src/*.rs) gen/Cargo.toml gen/Cargo.lock

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/site.lef
# Liberty of each corner of signoff/slate.limits.toml; the Verilog takes the typical one
TYPICAL := build/lib/slate__tt_025C_1v80.lib
LIBS := $(TYPICAL) build/lib/slate__ss_100C_1v60.lib
# the block: the flow's platform, its results and the master list
PLATFORM := build/platform/slate
ROUTED := build/block/results/slate/ncl_add4/base
FLOW_SOURCES := block/config.mk block/ncl_add4.v block/ncl_add4.sdc block/keep.tcl block/no_buffer.tcl
CHAR_SOURCES := char/characterise.py char/gates.py char/ngspice.py tech/slate.toml signoff/slate.limits.toml

.PHONY: all lib views block gen venv lef-update views-update reports bench placements placements-search placements-update study benches check test test-gen test-py signoff clean
.DELETE_ON_ERROR:

all: lib views block

lib: $(GDS) $(LEF)

views: $(LIBS) build/verilog/.done

block: build/block/.done

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gen: $(SLATEGEN)

$(SLATEGEN): $(GEN_SOURCES)
	$(CARGO) build --release --locked --quiet --manifest-path gen/Cargo.toml

# a cell with a recorded placement (cells/NAME.place) is drawn from it; slategen finds it beside the schematic
.SECONDEXPANSION:
build/gds/%.gds: cells/%.spice $$(wildcard cells/$$*.place) tech/slate.toml solver/solve.py $(SLATEGEN) $(VENV)/.done
	$(SLATEGEN) --python $(PYTHON) --out build $<

# redraw one cell, whatever is on disk (a fault's build uses this)
gds-%: $(SLATEGEN) $(VENV)/.done
	$(SLATEGEN) --python $(PYTHON) --out build cells/$*.spice

build/lef/%.lef: build/gds/%.gds scripts/lef.tcl
	@mkdir -p build/lef
	SLATE_CELL=$* SLATE_MAG=build/mag SLATE_LEF=$@ $(MAGIC) scripts/lef.tcl > build/lef/$*.magic.log 2>&1 || (cat build/lef/$*.magic.log; exit 1)

build/lef/site.lef: lef/site.lef
	@mkdir -p build/lef
	cp $< $@

# characterisation, on the netlists that the sign-off simulates
build/extracted/.done: $(GDS)
	signoff extract signoff/slate.toml $(CELLS)
	touch $@

build/char/.done: build/extracted/.done $(CHAR_SOURCES) $(VENV)/.done
	$(PYTHON) char/characterise.py $(CELLS)
	touch $@

build/lib/slate__%.lib: build/char/.done char/liberty.py $(LEF)
	@mkdir -p build/lib
	$(PYTHON) char/liberty.py $(CELLS) --corner $(firstword $(subst _, ,$*)) --out $@

build/verilog/.done: $(TYPICAL) char/verilog.py
	$(PYTHON) char/verilog.py $< $(CELLS) --out build/verilog
	touch $@

# ncl_add4, placed and routed by the OpenROAD flow scripts
$(PLATFORM)/.done: block/write_platform.py block/platform.mk block/slate.map $(LEF) $(GDS) $(TYPICAL) $(VENV)/.done
	$(PYTHON) block/write_platform.py --out $(PLATFORM) --lib $(TYPICAL) --lef $(CELLS:%=build/lef/%.lef) --gds $(GDS)
	touch $@

$(ROUTED)/6_final.odb: $(PLATFORM)/.done $(FLOW_SOURCES)
	rm -rf build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) SLATE_ROOT=$(CURDIR) > build/flow.log 2>&1 || (tail -40 build/flow.log; exit 1)

build/block/.done: $(ROUTED)/6_final.odb block/masters.tcl
	SLATE_ODB=$< SLATE_CELLS="$(CELLS)" openroad -no_init -exit block/masters.tcl
	touch $@

# study cells: drawn like library cells, extracted with capacitance for the benches
study: $(STUDY:%=build/study/%.spice)

# keep the GDS and .mag that a netlist was extracted from (GNU make 4.4)
.NOTINTERMEDIATE: build/gds/study_%.gds

build/gds/study_%.gds: study/study_%.spice $$(wildcard study/study_$$*.place) tech/slate.toml solver/solve.py $(SLATEGEN) $(VENV)/.done
	$(SLATEGEN) --python $(PYTHON) --out build $<

# Magic can exit 0 without writing the netlist, so the rule looks for the subcircuit itself.
build/study/study_%.spice: build/gds/study_%.gds benches/extract.tcl
	@rm -f $@ && mkdir -p build/study/study_$*
	SLATE_CELL=study_$* SLATE_MAG=build/mag SLATE_WORK=build/study/study_$* SLATE_SPICE=$@ $(MAGIC) benches/extract.tcl > build/study/study_$*/magic.log 2>&1 || (cat build/study/study_$*/magic.log; exit 1)
	@grep -Eq '^\.subckt study_$*( |$$)' $@ || (cat build/study/study_$*/magic.log; echo "$@ holds no .subckt study_$*"; exit 1)

# what the benches include besides the cells: the rows' bounds, and tap_1 abutted to inv_1
# with its well and substrate kept apart from the rails by a resistor
benches: build/benches/limits.spice build/benches/rails_tap_inv_1.spice

build/benches/limits.spice: signoff/slate.limits.toml benches/limits.py
	@mkdir -p build/benches
	$(PYTHON3) benches/limits.py $< --out $@

build/benches/rails_tap_inv_1.spice: build/gds/tap_1.gds build/gds/inv_1.gds benches/extract.tcl
	@rm -f $@ && mkdir -p build/benches/rails_tap_inv_1
	SLATE_CELL=rails_tap_inv_1 SLATE_ROW="tap_1 inv_1" SLATE_PORTS=inv_1 SLATE_MAG=build/mag SLATE_WORK=build/benches/rails_tap_inv_1 SLATE_SPICE=$@ $(MAGIC) benches/extract.tcl > build/benches/rails_tap_inv_1/magic.log 2>&1 || (cat build/benches/rails_tap_inv_1/magic.log; exit 1)
	@grep -Eq '^\.subckt rails_tap_inv_1 ' $@ || (cat build/benches/rails_tap_inv_1/magic.log; echo "$@ holds no .subckt rails_tap_inv_1"; exit 1)

# committed views, refreshed from the build
lef-update: $(LEF)
	cp $(CELLS:%=build/lef/%.lef) lef/

views-update: views
	cp $(LIBS) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

reports: $(GDS)
	$(PYTHON) checks/margins.py --report reports/margins.txt $(GDS)
	$(PYTHON) checks/contacts.py --report reports/contacts.txt $(GDS)

# generation figures of every cell, generator case and study cell, each drawn afresh in its
# own run on one core into a folder of its source folder, because th33_1 is a cell and a case;
# HELD=refused or HELD=allowed sets the held-contact rule of every cell
BENCH_CORE ?= 0
BENCH := $(CELLS:%=cells/%.spice) $(CASES:%=tests/cases/%.spice) $(STUDY:%=study/%.spice)
BENCH_OUT := build/bench$(HELD:%=-%)
ifdef HELD
$(if $(filter-out refused allowed,$(HELD)),$(error HELD must be refused or allowed))
HELD_EDIT := /^\[held_contacts\]/,/^\[/s/"\(refused\|allowed\)"/"$(HELD)"/
endif
bench: $(SLATEGEN) $(VENV)/.done
	rm -rf $(BENCH_OUT) && mkdir -p $(BENCH_OUT)
	sed -e '$(HELD_EDIT)' tech/slate.toml > $(BENCH_OUT)/slate.toml
	for schematic in $(BENCH); do taskset -c $(BENCH_CORE) $(SLATEGEN) --python $(PYTHON) --tech $(BENCH_OUT)/slate.toml --search --out $(BENCH_OUT)/$$(dirname $$schematic) $$schematic; done
	$(PYTHON) scripts/genstats.py $(foreach s,$(BENCH),$(BENCH_OUT)/$(dir $(s))gen/$(basename $(notdir $(s))).json)

# recorded placements: the search of every cell that keeps one, run again on one core each.
# `make placements` fails where a search no longer finds its recorded placement, and
# `make placements-update` writes them anew after a digested input has changed (a cell is
# added with RECORDED="cells/NAME.spice ...").
RECORDED ?= $(patsubst %.place,%.spice,$(wildcard cells/*.place study/*.place))

placements-search: $(SLATEGEN) $(VENV)/.done
	rm -rf build/placements && mkdir -p build/placements
	for schematic in $(RECORDED); do taskset -c $(BENCH_CORE) $(SLATEGEN) --python $(PYTHON) --record --out build/placements $$schematic || exit 1; done

placements: placements-search
	for schematic in $(RECORDED); do name=$$(basename $${schematic%.spice}); \
		diff $${schematic%.spice}.place build/placements/place/$$name.place || { echo "$$schematic: its search found another placement"; exit 1; }; done

placements-update: placements-search
	for schematic in $(RECORDED); do cp build/placements/place/$$(basename $${schematic%.spice}).place $${schematic%.spice}.place; done

check: test signoff

test: test-gen test-py

test-gen: $(VENV)/.done
	SLATE_PYTHON=$(abspath $(PYTHON)) $(CARGO) test --release --locked --quiet --manifest-path gen/Cargo.toml

test-py: lib study benches build/extracted/.done build/block/.done
	$(PYTHON) -m unittest discover -s tests -t . -p 'test_*.py'
	$(PYTHON) checks/margins.py --report build/reports/margins.txt $(GDS)
	diff reports/margins.txt build/reports/margins.txt
	$(PYTHON) checks/contacts.py --report build/reports/contacts.txt $(GDS)
	diff reports/contacts.txt build/reports/contacts.txt

signoff: lib study benches views block
	signoff run signoff/slate.toml

clean:
	rm -rf build/gds build/mag build/lef build/gen build/signoff build/tests build/reports build/template build/study build/benches \
		build/extracted build/char build/lib build/verilog build/platform build/block
