# SNOQ: benches, layout, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/snoq.toml
FILTER := signoff/snoq_filter.toml
REVIEW := review/snoq_review.toml
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CORNERS := tt ss_cold ff_hot
CROSSINGS := ss_cold_high ff_hot_low ss_best_passives ff_worst_passives

.PHONY: deps typical layout rules plots test pytest signoff pending review review-start crossings clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

JOBS ?= $(shell nproc)

# whole circuit at tt, 3.3 V, 27 C, every row at its own codes
typical: layout
	signoff sim $(CONFIG) osc --corner tt --samples 0 -j $(JOBS) --out build/typical

layout: deps
	$(MAKE) -C layout layout PYTHON=$(PYTHON)

rules: deps
	$(MAKE) -C layout rules PYTHON=$(PYTHON)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(FILTER)
	signoff run $(CONFIG)

test: pytest rules signoff

pending:
	@cat signoff/pending

# block benches of the design review at the three corners
review: deps
	for corner in $(CORNERS); do \
		signoff sim $(REVIEW) detector lag excess damp outbuf thd stab --corner $$corner --samples 0 -j 1 \
			--out build/review/$$corner || exit 1; \
	done

review-start: deps
	signoff sim $(REVIEW) start --corner tt --samples 0 --at code=15 --out build/review/start
	$(PYTHON) doc/plots.py start build/review/start/spec/start/tt_code_15.0/start.txt doc/start.png

# the crossings that the ranges allow, once, outside CI
# Each corner runs even when one before it misses a row. fo_code0 and fo_code15 always
# miss at the other code, so signoff sim never exits 0 here.
crossings: deps layout
	status=0; for corner in $(CROSSINGS); do \
		signoff sim $(REVIEW) osc --corner $$corner --samples 0 --at code=0,15 --out build/crossings/osc_$$corner || status=1; \
		signoff sim $(REVIEW) biasstart bias detector lag damp outbuf stab --corner $$corner --samples 0 \
			--out build/crossings/blocks_$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
