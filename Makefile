ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES := design/sizes.tcl
JOBS ?= $(shell nproc)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

.PHONY: all tables netlist layout extract op predict bias check crosscheck bench-time test signoff clean

all: tables netlist layout extract

tables: build/tables/done

build/tables/done: tool/tables.tcl tool/lookup.tcl tool/sim.tcl design/devices.tcl signoff/lna.limits.toml signoff/lna.toml
	tclsh bin/chimatch tables --jobs $(JOBS)
	touch $@

netlist: build/netlist/chimatch_lna.spice

build/netlist/chimatch_lna.spice: $(SCHEMATICS) $(SIZES) xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh

layout: build/layout/chimatch_lna.mag

build/layout/chimatch_lna.mag: $(LAYOUT_SOURCES) $(SIZES)
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/chimatch_lna.tcl < /dev/null

extract: build/extracted/chimatch_lna.spice

build/extracted/chimatch_lna.spice: build/layout/chimatch_lna.mag build/netlist/chimatch_lna.spice
	signoff extract signoff/lna.toml chimatch_lna

op: build/netlist/chimatch_lna.spice
	tclsh bin/chimatch op --corner tt_27

predict: build/tables/done
	tclsh bin/chimatch predict --corner tt_27

bias: build/tables/done
	tclsh bin/chimatch bias

CHECK_CORNERS := tt_27 ss_80 ff_m20
DC_CORNERS := sf_m20 sf_80 fs_m20 fs_80
EXTRACTED := build/extracted/chimatch_lna.spice

# the prediction against the .op and the sp, noise and two-tone benches of the
# schematic at the corners whose predict rows stand in signoff/pending, so that
# none goes stale; the extracted block runs the benches at tt_27 and the .op at
# every corner; the runs go side by side, and the bias cell's spread of gm over
# the corners comes last
CHECK_RUNS := $(addprefix check-schematic-,$(CHECK_CORNERS)) check-extracted-tt_27 \
	$(addprefix check-dc-,ss_80 ff_m20 $(DC_CORNERS))

check: build/tables/done build/netlist/chimatch_lna.spice $(EXTRACTED)
	$(MAKE) -j$(JOBS) --output-sync=target $(CHECK_RUNS)
	tclsh bin/chimatch bias --netlist $(EXTRACTED)

check-schematic-%:
	tclsh bin/chimatch check --corner $*

check-extracted-tt_27:
	tclsh bin/chimatch check --corner tt_27 --netlist $(EXTRACTED)

check-dc-%:
	tclsh bin/chimatch check --corner $* --netlist $(EXTRACTED) --dc-only

# S21 of the sp bench's .sp and .ac analyses at every corner of the last sign-off run
crosscheck:
	tclsh bin/chimatch crosscheck

bench-time: build/extracted/chimatch_lna.spice
	tclsh bin/chimatch sim benches/twotone.sp --netlist build/extracted/chimatch_lna.spice --corner tt_27

# the tests read the device tables, the schematic netlist and the extracted block
test: build/tables/done build/netlist/chimatch_lna.spice $(EXTRACTED)
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/lna.toml

clean:
	rm -rf build
