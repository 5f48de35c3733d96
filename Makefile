# MOIDC build, benches and sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# Netlist one leaf; xschem exits 0 on some failures, so the subcircuit line is checked
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }
