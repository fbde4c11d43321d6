# Vbe sampling front-end: sized sampler netlist, tests and sign-off

TCLSH   ?= tclsh
SIGNOFF ?= signoff

SIZES     := sizes/sampler.tcl
SCHEMATIC := xschem/sampler.sch
NETLIST   := build/netlist/sampler.spice
LAYOUT    := build/gds/sampler.gds
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

TOOLS := bin/write-sizes bin/netlist xschem/xschemrc \
         $(wildcard lib/sizes/*.tcl lib/xschem_batch/*.tcl)

SPEC  := spec/frontend.spec
CHAR  := build/char/.done
SIZER := bin/hydragate-sizer \
         $(wildcard lib/spec/*.tcl lib/ngspice/*.tcl lib/jobs/*.tcl lib/characterise/*.tcl)

# ngspice runs side by side in the characterisation; empty means one a core
JOBS ?=

.PHONY: all char test check clean
.DELETE_ON_ERROR:

all: $(CHAR) $(NETLIST) $(LAYOUT)

char: $(CHAR)

# Device tables for the sizing steps, rebuilt when the tool or the specification changes
$(CHAR): $(SPEC) $(SIZER)
	bin/hydragate-sizer characterise $(if $(JOBS),--jobs $(JOBS)) $(SPEC)
	touch $@

# Sizes go into the schematic first, then xschem netlists it. The writer leaves the
# schematic untouched when its sizes already agree.
$(NETLIST): $(SIZES) $(SCHEMATIC) $(wildcard xschem/*.sym) $(TOOLS)
	bin/write-sizes $(SIZES) $(SCHEMATIC)
	bin/netlist $(SCHEMATIC) $@

# Magic works in build/layout and writes the GDS there from the same sizes
$(LAYOUT): layout/sampler.tcl layout/draw.tcl $(SIZES) $(wildcard lib/sizes/*.tcl)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl </dev/null

test:
	$(TCLSH) tests/all.tcl

# Kept in order with sub-makes, so that make -j can't start the sign-off early
check:
	$(MAKE) test
	$(MAKE) all
	$(SIGNOFF) run signoff/frontend.toml

clean:
	rm -rf build
