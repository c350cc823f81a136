CONFIG := signoff/cosira.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
VDD ?=
TEMP ?=
SEED ?= 0
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
BLOCKS := gm_block lobuf_block load_block cmfb_block

export PYTHONPATH := $(CURDIR)/python

.PHONY: sim mc blocks test check

# conversion gain and lo feedthrough (mixer), noise and match at one corner
sim:
	signoff sim $(CONFIG) mixer noise match --corner $(CORNER) $(AT) --samples 0

# mismatch benches at the headroom corner; SEED draws another set of samples
mc:
	signoff sim $(CONFIG) mixer_mc --corner slow --seed $(SEED)

blocks:
	signoff sim $(CONFIG) $(BLOCKS) --corner $(CORNER) $(AT) --samples 0

test:
	python3 -m pytest -q

check: test
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status
