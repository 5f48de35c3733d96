# MOIDC build, benches and sign-off

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3
export PDK := ihp-sg13g2
export PDK_ROOT

CORNER ?= tt
VDD ?=
T ?=
FIN ?= 2e9
DIN ?= 0.40
CODE ?= 0
SEED ?= 3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists tran trim test signoff check clean

all: netlists

# Python packages the package imports
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# Netlist one leaf; the subcircuit line is checked as well as xschem's exit code
build/netlists/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $< </dev/null
	@grep -qi '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# Loop transient at one point
tran: setup netlists
	$(PYTHON) -m moidc.tran --corner $(CORNER) $(if $(VDD),--vdd $(VDD)) $(if $(T),--temp $(T)) \
		--fin $(FIN) --din $(DIN) --code $(CODE)

# Production trim of one mismatch sample
trim: setup netlists
	$(PYTHON) benches/trim.py --corner $(CORNER) --seed $(SEED)

# Chain curve (duty of each output against VC) at one corner, into docs/plots
chain: setup netlists
	@mkdir -p docs/plots
	$(PYTHON) benches/chain.py --corner $(CORNER) --curve docs/plots/chain_$(CORNER).png

# Draw the core with Magic's device generators; the GDS stays in build/layout
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout-check layout-plot
PYTHON_EXE ?= $(PYTHON)
layout: build/layout/moidc_core.gds

# The project's own rule scripts on the drawn core, as CI runs them
layout-check: layout
	$(PYTHON) rules/check.py build/layout/moidc_core.gds moidc_core build/layout

build/layout/moidc_core.gds: layout/moidc_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -i "error" build/layout/magic.log && { echo "layout: Magic reported errors, see build/layout/magic.log"; exit 1; } || true
	@test -s $@ || { echo "layout: Magic wrote no $@, see build/layout/magic.log"; exit 1; }
	for gds in build/layout/*.gds; do $(PYTHON) layout/extblock.py $$gds || exit 1; done

# Picture of the drawn core for the docs (generated; committed with this generator)
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/moidc_core.gds moidc_core docs/plots/moidc_core_layout.png

# Run the crossings and the frozen-code sweep, outside CI
.PHONY: chain crossings trim-sweep
crossings: setup netlists
	$(PYTHON) benches/crossings.py $(if $(JOBS),-j $(JOBS))

trim-sweep: setup netlists
	$(PYTHON) benches/trimsweep.py $(if $(JOBS),-j $(JOBS))

test: setup netlists
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@for config in $(SIGNOFF_CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# Everything CI runs: build, tests, the own rules on the layout, sign-off
check: test layout-check signoff

clean:
	rm -rf build/netlists build/runs build/signoff build/layout
