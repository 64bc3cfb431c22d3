# ----------------------------------------------------------------------------
# Makefile  benches, tests and sign-off of Shaqo
# ----------------------------------------------------------------------------

CONFIG  := signoff/shaqo.toml
CORNERS := tt ss_cold ff_hot
BENCHES := osc tuning supply agc bias

.PHONY: typ corners mc test blocks codes

# Whole oscillator at the typical corner
typ:
	signoff sim $(CONFIG) osc --corner tt

# Every bench at every corner
corners:
	@for corner in $(CORNERS); do \
	    for bench in $(BENCHES); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

# Fixed-seed mismatch run of the oscillator at tt
mc:
	signoff sim $(CONFIG) osc --corner tt --samples 20

# Block benches at the typical corner
blocks:
	@for bench in copies pairs detector; do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# The oscillator forced to codes 5 and 8 at tt
codes:
	signoff sim $(CONFIG) codes --corner tt

# Measurement tests, then the whole sign-off
test:
	python3 -m pytest -q tests
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
