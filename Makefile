CONFIG := signoff/cosira.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
VDD ?=
TEMP ?=
SEED ?= 0
SAMPLES ?= 16
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
BLOCKS := gm_block lobuf_block load_block cmfb_block
PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

export PYTHONPATH := $(CURDIR)/python

CORE := cosira_gm cosira_quad cosira_cmfb
DRAWN := $(CORE:%=signoff/%.toml)

.PHONY: packages layout netlists extract sim mc budget blocks test check

packages:
	python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# gds of the drawn core under build/gds
layout:
	$(KLAYOUT_PYTHON) layout/draw.py build/gds

# magic's extraction of the core, with each device's fingers folded for the mixer benches
netlists: packages layout
	for cell in $(CORE); do \
	    signoff extract signoff/$$cell.toml $$cell && \
	    python3 -m cosira_meas.fingers build/extracted/$$cell.spice build/folded/$$cell.spice || exit 1; \
	done

# drc, lvs and the block rows of the drawn cells, then the main benches on their extraction
extract: netlists
	@status=0; \
	for config in $(DRAWN); do signoff run $$config || status=1; done; \
	signoff sim $(CONFIG) mixer noise match --corner $(CORNER) $(AT) --samples 0 || status=1; \
	exit $$status

# conversion gain and lo feedthrough (mixer), noise and match at one corner
sim: netlists
	signoff sim $(CONFIG) mixer noise match --corner $(CORNER) $(AT) --samples 0

# mismatch benches at the headroom corner; SEED draws another set of samples
mc: netlists
	signoff sim $(CONFIG) mixer_mc --corner slow --seed $(SEED) --samples $(SAMPLES)

# error budget by block: gain and noise at typical, mismatch shares at slow over four samples
budget: netlists
	signoff sim $(CONFIG) budget --corner typical --samples 0
	signoff sim $(CONFIG) budget_mc --corner slow --samples 4
	python3 benches/budget_table.py build/signoff/cosira.sim.budget build/signoff/cosira.sim.budget_mc

blocks: netlists
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER) $(AT) --samples 0

test: packages
	python3 -m pytest -q

check: netlists test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
