# 2.4 GHz LNA: benches at the typical corner, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
BENCHES := sp noise p1db tran loop

.PHONY: all typical test signoff clean $(BENCHES)

all: typical

# Every bench at tt, schematic, no mismatch samples
typical: $(BENCHES)
	@$(PYTHON) -m measure.summary build/signoff

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

# Every corner, mismatch and row, as CI runs it
signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
