CONFIG := signoff/cosira.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
VDD ?=
TEMP ?=
SEED ?= 0
SAMPLES ?= 16
COUPLING := 0.1f
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
BLOCK_BENCHES := gm_block lobuf_block load_block cmfb_block
PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

export PYTHONPATH := $(CURDIR)/python

DRAWN := cosira_gm cosira_quad cosira_lobuf cosira_load cosira_cmfb cosira_bias cosira_core
DRAWN_CONFIGS := $(DRAWN:%=signoff/%.toml)
MODEL := build/model/cosira.osdi
RUN := build/signoff/cosira

.PHONY: packages layout netlists extract sim mc budget blocks model twotone crossings datasheet test check

packages:
	python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# gds of the six blocks and the core under build/gds
layout:
	$(KLAYOUT_PYTHON) layout/draw.py build/gds

# magic's extraction of every drawn cell, with each device's fingers folded, each serpentine a
# t section, floating bodies eliminated and couplings under COUPLING moved to vss: the core's for
# the mixer benches, the blocks' for the model's block runs
netlists: packages layout
	for cell in $(DRAWN); do \
	    signoff extract signoff/$$cell.toml $$cell && \
	    python3 -m cosira_meas.parasitics build/extracted/$$cell.spice build/folded/$$cell.spice $(COUPLING) || exit 1; \
	done

# drc, lvs and the block rows of the drawn cells, then the main benches on the core's extraction
extract: netlists model
	@status=0; \
	for config in $(DRAWN_CONFIGS); do signoff run $$config || status=1; done; \
	signoff sim $(CONFIG) mixer noise match --corner $(CORNER) $(AT) --samples 0 || status=1; \
	exit $$status

# conversion gain and lo feedthrough (mixer), noise and match at one corner
sim: netlists model
	signoff sim $(CONFIG) mixer noise match --corner $(CORNER) $(AT) --samples 0

# mismatch benches at the headroom corner; SEED draws another set of samples
mc: netlists model
	signoff sim $(CONFIG) mixer_mc --corner slow --seed $(SEED) --samples $(SAMPLES) --out build/mc
	python3 doc/mismatch_record.py build/mc "make mc SEED=$(SEED) SAMPLES=$(SAMPLES)"

# error budget by block: gain and noise at typical, mismatch shares at slow over four samples
budget: netlists model
	signoff sim $(CONFIG) budget --corner typical --samples 0
	signoff sim $(CONFIG) budget_mc --corner slow --samples 4
	python3 benches/budget_table.py build/signoff/cosira.sim.budget build/signoff/cosira.sim.budget_mc

# the verilog-a model, compiled for ngspice
model: $(MODEL)

$(MODEL): model/cosira.va
	mkdir -p $(dir $@)
	openvaf model/cosira.va -o $@

# transistor two-tones against the model's at typical and slow; too long for ci
# the record is written even when a run fails, and lists that run; the target then fails
twotone: netlists model
	@status=0; \
	signoff sim $(CONFIG) twotone model --corner typical,slow --samples 0 --out build/twotone || status=1; \
	python3 doc/twotone_record.py build/twotone || status=1; \
	exit $$status

# mixer and noise at the crossings of the supply, temperature and passive ranges
crossings: netlists model
	signoff sim benches/crossings/cosira_crossings.toml mixer noise --corner fast_hot_low,slow_bcs,fast_wcs --samples 0 --out build/crossings
	python3 doc/crossings_record.py build/crossings

# doc/datasheet.md and its plots from the last signoff run of the core and the recorded runs
datasheet: packages
	python3 doc/datasheet.py $(RUN)
	$(KLAYOUT_PYTHON) layout/pictures.py build/gds doc

blocks: netlists model
	signoff sim benches/blocks/cosira_blocks.toml $(BLOCK_BENCHES) --corner $(CORNER) $(AT) --samples 0

test: packages
	python3 -m pytest -q

check: netlists model test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
