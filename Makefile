export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

SPEC := specs/sar8.tcl
SIZES := build/size/sar8.tcl
TOOL := bin/aursar $(wildcard lib/aursar/*.tcl lib/aursar/*/*.tcl)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all tables size predictions schematics netlists gds signoff test guard-ring-check lvs-klayout fft-check clean

all: signoff

tables: build/tables/built

build/tables/built: bin/aursar lib/aursar/tables_build.tcl
	rm -f $@
	tclsh bin/aursar tables build/tables
	touch $@

size: $(SIZES)

$(SIZES): $(SPEC) build/tables/built $(TOOL)
	tclsh bin/aursar size $(SPEC) -out $@

CELLS := sar8_comparator sar8_switch sar8_dac sar8_logic sar8
SCHEMATICS := $(foreach cell,$(CELLS),xschem/$(cell)/$(cell).sch)

schematics: build/schematics.stamp

# one run of the tool writes every schematic and symbol
build/schematics.stamp: $(SPEC) $(SIZES) $(wildcard lib/aursar/schematic/*.tcl) lib/aursar/sizes.tcl
	tclsh bin/aursar schematics $(SPEC) -sizes $(SIZES) -out xschem
	mkdir -p build
	touch $@

$(SCHEMATICS): build/schematics.stamp

netlists: $(foreach cell,$(CELLS),build/netlist/$(cell).spice build/netlist/$(cell).cdl)

# the simulation netlist (X lines) and the CDL of each cell, through xschem
define netlist_rules
build/netlist/$(1).spice: xschem/$(1)/$(1).sch xschem/xschemrc
	mkdir -p $$(HOME)/.xschem build/netlist
	rm -f $$@
	cd xschem && $$(XSCHEM) --tcl 'set undo_type memory' -o ../build/netlist -N $(1).spice $(1)/$(1).sch
	test -s $$@

build/netlist/$(1).cdl: xschem/$(1)/$(1).sch xschem/xschemrc
	mkdir -p $$(HOME)/.xschem build/netlist
	rm -f $$@
	cd xschem && $$(XSCHEM) --tcl 'set undo_type memory; set lvs_netlist 1' -o ../build/netlist -N $(1).cdl $(1)/$(1).sch
	test -s $$@
endef
$(foreach cell,$(CELLS),$(eval $(call netlist_rules,$(cell))))

gds: build/gds/sar8_comparator.gds

build/gds/sar8_comparator.gds: layout/sar8_comparator.py $(SIZES)
	mkdir -p build/gds
	rm -f $@
	klayout -zz -r layout/sar8_comparator.py -rd sizes=$(SIZES) -rd out=$@
	test -s $@

# signoff gives each fault cores/faults of the cores it is given and runs a fault's
# corners on that many threads (two at the least), and starts as many benches at
# once as it is given cores. On 8 cores the seven faults get one
# each, so the three corners of a fault's bench ran two and then one, and the last
# logic corner ended the CI run alone. Three times the cores lets a fault run its
# three corners side by side; the runs then share the cores, which adds
# little processor time, since every ngspice run is one thread.
SIGNOFF_CORES ?= $(shell echo $$((3 * $$(nproc))))

signoff: netlists gds
	signoff run -j $(SIGNOFF_CORES) signoff/sar8.toml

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

# the fft on the schematic at one corner, judged on SNDR alone; the quarter-width
# switch entry on SNDR runs it
FFT_CORNER := ss_hot
fft-check:
	mkdir -p build
	signoff sim signoff/sar8.toml fft --schematic --corner $(FFT_CORNER) --out build/signoff/fft_check > build/fft_check.txt 2>&1 || true
	cat build/fft_check.txt
	tclsh benches/fft_check.tcl build/fft_check.txt $(FFT_CORNER) signoff/sar8.limits.toml

clean:
	rm -rf build
