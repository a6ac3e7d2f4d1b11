export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SPEC := specs/sar8.tcl
SIZES := build/size/sar8.tcl
TOOL := bin/aursar $(wildcard lib/aursar/*.tcl)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all tables size predictions schematics netlists gds signoff test guard-ring-check lvs-klayout clean

all: signoff

tables: build/tables/built

build/tables/built: bin/aursar lib/aursar/tables_build.tcl
	rm -f $@
	tclsh bin/aursar tables build/tables
	touch $@

size: $(SIZES)

$(SIZES): $(SPEC) build/tables/built $(TOOL)
	tclsh bin/aursar size $(SPEC) -out $@

schematics: xschem/sar8_comparator/sar8_comparator.sch

xschem/sar8_comparator/sar8_comparator.sch xschem/sar8_comparator/sar8_comparator.sym: $(SIZES) lib/aursar/schematic.tcl lib/aursar/sizes.tcl
	tclsh bin/aursar schematics $(SIZES) xschem/sar8_comparator

netlists: build/netlist/sar8_comparator.spice build/netlist/sar8_comparator.cdl

build/netlist/sar8_comparator.spice: xschem/sar8_comparator/sar8_comparator.sch xschem/xschemrc
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory' -o ../build/netlist -N sar8_comparator.spice sar8_comparator/sar8_comparator.sch
	test -s $@

build/netlist/sar8_comparator.cdl: xschem/sar8_comparator/sar8_comparator.sch xschem/xschemrc
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	cd xschem && $(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' -o ../build/netlist -N sar8_comparator.cdl sar8_comparator/sar8_comparator.sch
	test -s $@

gds: build/gds/sar8_comparator.gds

build/gds/sar8_comparator.gds: layout/sar8_comparator.py $(SIZES)
	mkdir -p build/gds
	rm -f $@
	klayout -zz -r layout/sar8_comparator.py -rd sizes=$(SIZES) -rd out=$@
	test -s $@

signoff: netlists gds
	signoff run signoff/sar8.toml

guard-ring-check: build/gds/sar8_comparator.gds
	klayout -zz -r layout/check_guard_ring.py -rd gds=build/gds/sar8_comparator.gds -rd cell=sar8_comparator

lvs-klayout: build/gds/sar8_comparator.gds build/netlist/sar8_comparator.cdl
	bash layout/lvs_klayout.sh

test: netlists gds
	tclsh tests/all.tcl

# tcltest exits 0 after failures, so its summary decides
predictions: $(SIZES)
	mkdir -p build/prediction
	tclsh tests/predictions.test > build/prediction/predictions.log 2>&1; status=$$?; \
	cat build/prediction/predictions.log; \
	test $$status -eq 0 && grep -Eq 'Skipped[[:space:]]+0[[:space:]]+Failed[[:space:]]+0[[:space:]]*$$' build/prediction/predictions.log

clean:
	rm -rf build
