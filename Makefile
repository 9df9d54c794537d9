# qpll build and test

VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))

.PHONY: all venv netlists test lock lock-full model fits logic flow sweeps vco-sizes vco-seeds crossings quad-start layout layout-plot signoff clean

all: netlists

# Python packages in a venv of the project's own
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit with the kit's xschemrc
build/netlists/%.spice: cells/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlists -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

test: netlists venv
	$(PYTHON) -m pytest -q tests

# The loop bench at typical: the settling run and the ten-cycle transistor runs
lock: netlists layout venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/qpll.toml loop --corner tt

# The whole transistor deck's lock at typical, outside CI: writes doc/lock_transient.png.
# signoff sim exits 1 here because this run prints none of the loop bench's row figures, so the target
# succeeds when the run has written its plot, which it does only after its figures were extracted.
lock-full: netlists layout venv
	rm -f build/lock_transient.png
	-PATH=$(CURDIR)/$(VENV)/bin:$$PATH QPLL_LOCK_FULL=1 QPLL_PLOT_TO=build/lock_transient.png \
	  signoff sim benches/lock-full.toml loop --corner tt
	test -f build/lock_transient.png
	mv build/lock_transient.png doc/lock_transient.png

# The model bench at typical: block fits, noise, the controller's cold start, margin, bandwidth and jitter;
# writes doc/phase_noise.png
model: netlists layout venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH QPLL_PLOT_TO=doc/phase_noise.png signoff sim signoff/qpll.toml model --corner tt

# The model's fit at each corner, kept in tests/cases/ for the logic bench, which has no corner of its own.
# signoff sim exits 1 while a row of the model bench misses, so each corner needs only its fit file.
fits: netlists layout venv
	for corner in tt slow fast; do \
	  rm -f build/fit_$$corner.json; \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH QPLL_FIT_TO=build/fit_$$corner.json \
	    signoff sim signoff/qpll.toml model --corner $$corner --out build/fits/$$corner; \
	  test -f build/fit_$$corner.json || exit 1; \
	  mv build/fit_$$corner.json tests/cases/fit_$$corner.json; \
	done

# The controller's cocotb bench around the model and its reset test in Icarus
logic: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(PYTHON) benches/logic.py

# The controller through the OpenROAD flow, routed in build/flow
flow:
	flow/run.sh $(CURDIR)/build/flow

# Device sweeps behind the EKV and varactor fits
sweeps: venv
	$(PYTHON) -m qpll.sweeps

# GA sizing of the oscillator, written to spice/qpll_vco_sizes.spice
vco-sizes: venv
	$(PYTHON) -m qpll.vco_sizes

# The same sizing from three other seeds, recorded in doc/vco_seeds.md (four runs, about 4 minutes each)
vco-seeds: venv
	$(PYTHON) -m qpll.vco_seeds --jobs $(or $(JOBS),1)

# Block benches at the crossings of the corner ranges, written to doc/crossings.md
crossings: netlists venv
	$(PYTHON) benches/crossings.py

# The spacing loops' initial slope from either rail at three clock frequencies, recorded in doc/qloop.md
# (18 runs of about 2 CPU minutes). The bench has no rows, so each run's figures are printed from its log.
quad-start: netlists layout venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/qpll.toml quad_start --corner tt,slow,fast \
	  --samples 0 --at rail=0,1 --at fclk=4.5e9,4.8e9,5.3e9 -j $(or $(JOBS),2) --out build/quad_start
	@for log in build/quad_start/spec/quad_start/*/run.log; do \
	  echo "$$(basename $$(dirname $$log)):"; \
	  grep -E '^(chain_toggles|ck0_edges|spacing_|input|lag|slope|toward)' $$log | tr '\n' ' ' | fold -s -w 110; \
	  echo; \
	done

# The quadrature divider drawn by its Magic script
layout: build/layout/qpll_qdiv.gds

build/layout/qpll_qdiv.gds: layout/qpll_qdiv.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  layout/qpll_qdiv.tcl </dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q 'wrote build/layout/qpll_qdiv.gds' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	klayout -zz -r layout/extblock.py -rd gds=build/layout/qpll_qdiv.gds

# Picture of the drawn divider for doc/qdiv_layout.md
layout-plot: build/layout/qpll_qdiv.gds
	klayout -zz -r layout/plot.py -rd gds=build/layout/qpll_qdiv.gds -rd png=doc/qdiv_layout.png

signoff: netlists layout venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/qpll.toml
	signoff run signoff/qpll_qdiv.toml

clean:
	rm -rf build
