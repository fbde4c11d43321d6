# Frontend build and sign-off

TCLSH   ?= tclsh
PYTHON  ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
APT_GET ?= apt-get

# Debian packages as command:package. They are installed when missing and we run as
# root, otherwise make stops with the apt-get line, because every later failure
# would only name a command.
DEBIAN := tclsh:tcl parallel:parallel patch:patch g++:g++ git:git python3:python3
command_missing = $(if $(shell command -v $(1) 2>/dev/null),,$(2))
MISSING := $(strip $(foreach need,$(DEBIAN),$(call command_missing,$(word 1,$(subst :, ,$(need))),$(word 2,$(subst :, ,$(need))))) \
          $(if $(shell echo 'puts [package require struct::list]' | tclsh 2>/dev/null),,tcllib))
AS_ROOT := $(filter 0,$(shell id -u))
ifneq ($(MISSING),)
ifneq ($(AS_ROOT),)
$(info installing Debian packages: $(MISSING))
INSTALLED := $(shell export DEBIAN_FRONTEND=noninteractive; { $(APT_GET) update && $(APT_GET) install -y $(MISSING); } >&2 && echo yes)
ifneq ($(INSTALLED),yes)
$(error $(APT_GET) install -y $(MISSING) failed)
endif
else
$(error Debian packages missing, run as root: apt-get install -y $(MISSING))
endif
endif

# Every target stops here without the kit or a tool, because Magic and xschem would
# only fail later with messages that don't name it.
KIT       := $(PDK_ROOT)/ihp-sg13g2
KIT_FILES := $(addprefix $(KIT)/libs.tech/,magic/ihp-sg13g2.magicrc xschem/xschemrc ngspice/models/cornerMOSlv.lib)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set, and every target needs the ihp-sg13g2 kit under it)
endif
ifneq ($(wildcard $(KIT_FILES)),$(KIT_FILES))
$(error PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2 kit)
endif
EDA := ngspice xschem magic netgen klayout verilator iverilog vvp $(firstword $(SIGNOFF))
ABSENT := $(strip $(foreach tool,$(EDA),$(call command_missing,$(tool),$(tool))))
ifneq ($(ABSENT),)
$(error not on PATH: $(ABSENT), which come with the machine and not from Debian)
endif
ifneq ($(shell $(PYTHON) -c 'import klayout.db' 2>/dev/null && echo yes),yes)
$(error $(PYTHON) can't import klayout.db, and the bias layout needs it)
endif

SIZES     := sizes/sampler.tcl
SCHEMATIC := xschem/sampler.sch
NETLIST   := build/netlist/sampler.spice
BIAS_SIZES     := sizes/bias.tcl
BIAS_SCHEMATIC := xschem/bias.sch
BIAS_NETLIST   := build/netlist/bias.spice
FRONTEND_SCHEMATIC := xschem/frontend.sch
FRONTEND_NETLIST   := build/netlist/frontend.spice
SEQUENCER := build/rtl/dem_sequencer.so
VLNGGEN   ?= $(firstword $(wildcard $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen) vlnggen)
LAYOUT    := build/gds/sampler.gds
BIAS_LAYOUT := build/gds/bias.gds
MAGICRC   := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGICLOG  := build/layout/magic.log
TABLE     := build/signoff/frontend/spec/table.md

TOOLS := bin/write-sizes bin/netlist xschem/xschemrc \
         $(wildcard lib/sizes/*.tcl lib/xschem_batch/*.tcl)

SPEC  := spec/frontend.spec
CHAR  := build/char/.done
SIZER := bin/hydragate-sizer \
         $(wildcard lib/spec/*.tcl lib/ngspice/*.tcl lib/jobs/*.tcl lib/characterise/*.tcl)

# The sizing step rewrites the sizes and the schematics only when they change. make
# views clears SIZED, so that a fault build keeps its patched sizes.
SIZED      := build/size/.done
SIZE_TOOLS := bin/hydragate-sizer bin/write-sizes xschem/xschemrc $(wildcard lib/*/*.tcl)

# ngspice runs side by side in the characterisation; empty means one a core
JOBS ?=

.PHONY: all char size views test check clean
.DELETE_ON_ERROR:

all: $(CHAR) $(SIZED) $(NETLIST) $(BIAS_NETLIST) $(FRONTEND_NETLIST) $(SEQUENCER) $(LAYOUT) $(BIAS_LAYOUT)

char: $(CHAR)

size: $(SIZED)

views:
	$(MAKE) SIZED= $(NETLIST) $(BIAS_NETLIST) $(FRONTEND_NETLIST) $(LAYOUT) $(BIAS_LAYOUT)

# Device tables for the sizing steps, rebuilt when the tool or the specification changes
$(CHAR): $(SPEC) $(SIZER)
	bin/hydragate-sizer characterise $(if $(JOBS),--jobs $(JOBS)) $(SPEC)
	touch $@

$(SIZED): $(SPEC) $(CHAR) $(SIZE_TOOLS)
	bin/hydragate-sizer size $(SPEC)
	touch $@

# Sizes go into the schematic first, then xschem netlists it. The writer leaves the
# schematic untouched when its sizes already agree.
$(NETLIST): $(SIZED) $(SIZES) $(SCHEMATIC) $(wildcard xschem/*.sym) $(TOOLS)
	bin/write-sizes $(SIZES) $(SCHEMATIC)
	bin/netlist $(SCHEMATIC) $@

$(BIAS_NETLIST): $(SIZED) $(BIAS_SIZES) $(BIAS_SCHEMATIC) $(wildcard xschem/*.sym) $(TOOLS)
	bin/write-sizes $(BIAS_SIZES) $(BIAS_SCHEMATIC)
	bin/netlist $(BIAS_SCHEMATIC) $@

# The frontend netlist carries both cells' subcircuits from their schematics, so it
# comes after the sizes are written into them.
$(FRONTEND_NETLIST): $(NETLIST) $(BIAS_NETLIST) $(FRONTEND_SCHEMATIC) $(wildcard xschem/*.sym) $(TOOLS)
	bin/netlist $(FRONTEND_SCHEMATIC) $@

# DEM sequencer for d_cosim, compiled by Verilator through ngspice's vlnggen script.
# vlnggen works in the current folder and exits 0 even when Verilator fails, so the
# library is removed first and must be there afterwards.
$(SEQUENCER): rtl/dem_sequencer.v
	@mkdir -p $(dir $@)
	rm -rf $@ build/rtl/dem_sequencer_obj_dir
	cd $(dir $@) && ngspice -b $(VLNGGEN) ../../rtl/dem_sequencer.v >vlnggen.log 2>&1 || { cat vlnggen.log >&2; exit 1; }
	@test -f $@ || { echo "vlnggen built no $@, see build/rtl/vlnggen.log:" >&2; grep -i -E 'error|%Error' build/rtl/vlnggen.log >&2; exit 1; }

# Magic works in build/layout and writes the GDS there from the same sizes. Its output
# goes to the log, and we print the size line, or the log's errors when Magic fails.
# $(1) is the cell and $(2) its log.
define magic_layout
	@mkdir -p $(dir $(2)) build/gds
	@if magic -dnull -noconsole -rcfile $(MAGICRC) layout/$(1).tcl </dev/null >$(2) 2>&1; then \
	    grep '^$(1): ' $(2) || { echo "magic printed no size line, see $(2)" >&2; exit 1; }; \
	else \
	    echo "magic failed on layout/$(1).tcl, see $(2):" >&2; \
	    grep -i -E 'error|invalid|couldn.t|can.t|^$(1) layout:' $(2) >&2 || tail -n 20 $(2) >&2; \
	    exit 1; \
	fi
endef

$(LAYOUT): $(SIZED) layout/sampler.tcl layout/draw.tcl $(SIZES) $(wildcard lib/sizes/*.tcl)
	$(call magic_layout,sampler,$(MAGICLOG))

# The bias cell goes through KLayout after Magic, which adds the EXTBlock that Magic
# leaves out over rppd.
BIAS_MAGICLOG := build/layout/bias.log

$(BIAS_LAYOUT): $(SIZED) layout/bias.tcl layout/draw.tcl layout/extblock.py $(BIAS_SIZES) $(wildcard lib/sizes/*.tcl)
	$(call magic_layout,bias,$(BIAS_MAGICLOG))
	$(PYTHON) layout/extblock.py build/layout/bias.gds $@

# The tests read the tables, the netlists and the sequencer's library, so they are
# built first.
test: all
	@$(TCLSH) tests/all.tcl

# Kept in order with sub-makes, so that make -j can't start the sign-off early. The
# spec table is printed whatever the verdict, and the tests run after a failing
# signoff too, so that their count closes the output. signoff's status waits in a
# file, because a recipe line that calls $(MAKE) runs even under make -n.
CHECK_STATUS := build/signoff.status

check:
	$(MAKE) all
	@echo "$(SIGNOFF) run signoff/frontend.toml"
	@mkdir -p build; status=0; $(SIGNOFF) run signoff/frontend.toml || status=$$?; echo $$status >$(CHECK_STATUS); \
	if [ -f $(TABLE) ]; then echo; echo "== $(TABLE)"; cat $(TABLE); \
	else echo "signoff left no $(TABLE)" >&2; fi
	@$(MAKE) --no-print-directory test
	@status=$$(cat $(CHECK_STATUS)) && exit $$status

clean:
	rm -rf build
