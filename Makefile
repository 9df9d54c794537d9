# qpll build and test

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test lock sweeps vco-sizes crossings signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit with the kit's xschemrc
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

# Typical transistor lock run: prints its figures and writes doc/lock_transient.png
lock: netlists
	QPLL_PLOT_TO=doc/lock_transient.png signoff sim signoff/qpll.toml loop --corner tt

# Device sweeps behind the EKV and varactor fits
sweeps:
	$(PYTHON) -m qpll.sweeps

# GA sizing of the oscillator, written to spice/qpll_vco_sizes.spice
vco-sizes:
	$(PYTHON) -m qpll.vco_sizes

# Block benches at the crossings of the corner ranges, written to doc/crossings.md
crossings: netlists
	$(PYTHON) benches/crossings.py

signoff: netlists
	signoff run signoff/qpll.toml

clean:
	rm -rf build
