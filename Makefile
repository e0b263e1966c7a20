# ----------------------------------------------------------------------------
# Makefile   flow of alosize from specification to extracted block
# ----------------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG     := signoff/wien_osc.toml
LIBS       := $(wildcard lib/*.tcl) alosize

.PHONY: all size netlist layout gds extract corners ramp test signoff clean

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

layout: build/mag/wien_ref.mag
build/mag/wien_ref.mag build/gds/wien_ref.raw.gds &: layout/wien_ref.tcl build/size/wien_osc.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wien_ref.tcl < /dev/null

gds: build/gds/wien_ref.gds
build/gds/wien_ref.gds: build/gds/wien_ref.raw.gds layout/gds_fixup.py
	$(PYTHON_EXE) layout/gds_fixup.py $< $@

extract: gds netlist
	signoff extract $(CONFIG) wien_ref

# ============================================================================
# Characterisation and checks
# ============================================================================

corners: build/size/wien_osc.tcl
	./alosize corners --commit $$(git rev-parse --short HEAD)

ramp: gds netlist
	signoff sim $(CONFIG) ramp

test: build/size/wien_osc.tcl
	tclsh tests/all.tcl

signoff: gds netlist
	signoff run $(CONFIG)

clean:
	rm -rf build
