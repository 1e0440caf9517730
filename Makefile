# SNOQ: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/snoq.toml
REVIEW := review/snoq_review.toml
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: deps typical test pytest signoff pending review review-detector review-kamp review-codechange review-start plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole circuit at tt, 3.3 V, 27 C, code 0 and 15
typical: deps
	signoff sim $(CONFIG) osc --corner tt --samples 0 --at code=0,15

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

pending:
	@cat signoff/pending

# review runs, recorded in the design review
review: review-detector review-kamp review-codechange review-start

review-detector: deps
	for corner in tt ss_cold ff_hot; do signoff sim $(REVIEW) detector --corner $$corner --samples 0; done

review-kamp: deps
	for corner in tt ss_cold ff_hot; do signoff sim $(REVIEW) kamp --corner $$corner --samples 0; done

review-codechange: deps
	signoff sim $(REVIEW) codechange --corner tt --samples 0

review-start: deps
	signoff sim $(REVIEW) start --corner tt --samples 0 --at code=15
	$(PYTHON) doc/plots.py start build/signoff/snoq_review.sim.start/spec/start/tt_code_15/start.txt doc/start.png

clean:
	rm -rf build spec
