# ----------------------------------------------------------------------------
# Makefile   flow of alosize from specification to extracted block
# ----------------------------------------------------------------------------

export PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT   ?= /opt/pdk
CONFIG     := signoff/wien_osc.toml
LIBS       := $(wildcard lib/*.tcl) alosize

.PHONY: all size netlist layout gds extract ring extracted corners characterise gain calibrate mc review ramp test signoff clean

all: extract

# ============================================================================
# Flow
# ============================================================================

size: build/size/wien_osc.tcl
build/size/wien_osc.tcl: spec/wien_osc.tcl signoff/wien_osc.limits.toml $(LIBS)
	./alosize size

netlist: build/netlist/wien_ref.spice
build/netlist/wien_ref.spice: build/size/wien_osc.tcl $(LIBS)
	./alosize netlist

CELLS      := wien_ref wien_amp wien_bias wien_switch wien_net wien_gain
SCRIPTS    := $(wildcard layout/*.tcl)

.SECONDARY: $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/gds/%.raw.gds)

layout: $(CELLS:%=build/mag/%.mag)
build/mag/%.mag build/gds/%.raw.gds: $(SCRIPTS) build/size/wien_osc.tcl
	./alosize layout --cell $*

gds: $(CELLS:%=build/gds/%.gds)
build/gds/%.gds: build/gds/%.raw.gds layout/gds_fixup.py
	./alosize gds --cell $*

extract: gds netlist
	for cell in $(CELLS); do ./alosize extract --cell $$cell || exit 1; done

ring: gds
	./alosize ring

# ============================================================================
# Characterisation and checks
# ============================================================================

corners: build/size/wien_osc.tcl
	./alosize corners --commit $$(git rev-parse --short HEAD)

characterise: netlist
	./alosize characterise --report doc/reports/amp_bias.rst --commit $$(git rev-parse --short HEAD)

extracted: extract
	./alosize extracted --report doc/reports/amp_bias_extracted.rst --commit $$(git rev-parse --short HEAD)

gain: netlist
	./alosize gain --report doc/reports/wien_gain.rst --commit $$(git rev-parse --short HEAD)

calibrate: gds netlist
	mkdir -p build/calib
	/usr/bin/time -f "%U %S" -o build/calib/time.txt ./alosize calibrate --commit $$(git rev-parse --short HEAD)
	./alosize stamp --time build/calib/time.txt

review: netlist
	./alosize review --report doc/reports/wien_review.rst --commit $$(git rev-parse --short HEAD)

SAMPLES ?= 40
mc: netlist
	./alosize mc --samples $(SAMPLES) --report doc/reports/wien_mc.rst --commit $$(git rev-parse --short HEAD)

ramp: gds netlist
	signoff sim $(CONFIG) ramp

test: gds
	tclsh tests/all.tcl

signoff: gds netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
