# 2.4 GHz LNA: benches at the typical corner, tests and sign-off

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/lna.toml
BENCHES := sp noise p1db tran loop blocker bypass_sp bypass modes mode_stress model

LEAVES := lna_stage1 lna_stage2 lna_bias lna_decap lna_bypass

.PHONY: all typical test gds extract fingers pictures plots tables signoff crossings mismatch parasitics touchstone two-tone clean $(BENCHES)

all: typical

# Every bench at tt on the extracted leaves, no mismatch samples, then the rows in one table
typical: $(BENCHES)
	@echo
	@head -n 2 build/signoff/lna.sim.sp/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

# Python packages for the measurement code and the tests
build/setup.stamp: requirements.txt
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

$(BENCHES): build/setup.stamp extract
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# Drawn leaves, one GDS file each
gds:
	$(KLAYOUT_PYTHON) layout/build.py build/gds $(LEAVES)

# Magic's extraction of each leaf, finger by finger, and the same with the parallel
# fingers merged, which the benches of $(CONFIG) simulate
extract: gds
	for leaf in $(LEAVES); do \
	  $(SIGNOFF) extract signoff/$$leaf.toml $$leaf --to build/extracted && \
	  $(PYTHON) layout/merge.py build/extracted/$$leaf.spice build/merged/$$leaf.spice || exit 1; \
	done

# The transient benches at tt on Magic's finger-by-finger netlists, for comparison (outside CI)
fingers: build/setup.stamp extract
	$(SIGNOFF) sim $(CONFIG) tran p1db --corner tt --samples 0 -j 2 -D netlists=build/extracted --out build/fingers
	@cat build/fingers/spec/table.md

# Small pictures of the drawn leaves for the README
pictures: gds
	$(KLAYOUT_PYTHON) layout/snapshot.py build/gds doc/layout $(LEAVES)

# Datasheet plots into doc/plots/ from a run folder of signoff (outside CI). The two-tone
# plot needs the model's spectrum and a transistor two-tone spectrum, and fails without them.
PLOTS ?= sp nf compression blocker two-tone bypass modes
PLOTS_RUN ?= build/signoff/lna
PLOTS_RUN_NAME ?= whole run of signoff/lna.toml in $(PLOTS_RUN)
NOISE_RUN ?= $(PLOTS_RUN)
NOISE_RUN_NAME ?= $(PLOTS_RUN_NAME)
MODEL_SPECTRUM ?= $(PLOTS_RUN)/spec/model/tt/cascade_spectrum.txt
MODEL_NAME ?= bench model at tt, $(PLOTS_RUN_NAME)
MODEL_NETLIST ?=
TRANSISTOR_SPECTRUM ?= build/two_tone/spec/two_tone/tt/spectrum.txt
TRANSISTOR_NAME ?= make two-tone at tt, -35 dBm a tone
TRANSISTOR_NETLIST ?=
plots: build/setup.stamp
	$(PYTHON) doc/plots.py $(PLOTS) --out doc/plots \
	  --run $(PLOTS_RUN) --run-name "$(PLOTS_RUN_NAME)" \
	  --noise-run $(NOISE_RUN) --noise-run-name "$(NOISE_RUN_NAME)" \
	  --model-spectrum "$(MODEL_SPECTRUM)" --model-name "$(MODEL_NAME)" --model-netlist "$(MODEL_NETLIST)" \
	  --transistor-spectrum "$(TRANSISTOR_SPECTRUM)" --transistor-name "$(TRANSISTOR_NAME)" \
	  --transistor-netlist "$(TRANSISTOR_NETLIST)"

# The datasheet's tables of rows from the same run, written into doc/datasheet.rst
PARASITICS_CSV ?= build/parasitics.csv
tables: build/setup.stamp
	$(PYTHON) doc/datasheet_tables.py $(PLOTS_RUN) --run-name "$(PLOTS_RUN_NAME)" --into doc/datasheet.rst \
	  --parasitics $(PARASITICS_CSV) --parasitics-name "make parasitics"

test: build/setup.stamp
	$(PYTHON) -m pytest -q tests

# The shortest bench of each block and the mode benches at the crossings of the specification's ranges (outside CI)
CROSSINGS := ss_cold_low,ff_hot_high,ff_cold_low,ss_hot_high,tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot
crossings: build/setup.stamp extract
	$(SIGNOFF) sim crossings/lna_crossings.toml sp noise p1db blocker bypass_sp bypass modes mode_stress --corner $(CROSSINGS) --samples 0 --out build/crossings -j 8
	@cat build/crossings/spec/table.md

# Supply power over 60 mismatch samples at tt (a design run, not in CI)
# The statistics are printed even when a sample breaks its row, and then the run fails.
MISMATCH_SAMPLES := 60
mismatch: build/setup.stamp extract
	@status=0; $(SIGNOFF) sim $(CONFIG) tran --corner tt --samples $(MISMATCH_SAMPLES) -j 4 || status=$$?; \
	echo; $(PYTHON) -m measure.spread build/signoff/lna.sim.tran/spec/values.csv power_mismatch $(MISMATCH_SAMPLES) \
	&& exit $$status

# At tt on the schematic leaves no parasitic model, each model alone, all of them, and all
# of them with gnd_in and gnd on one downbond, then all of them on the extracted leaves
# (a design run, not in CI). signoff sim exits non-zero
# when a case misses a row (the bond alone misses supply_z), so the table gives the verdict
# and fails on any missing run or figure.
PARASITIC_CASES := none pads returns bond esl bias_lines gate all shared_return all_extracted
parasitics: build/setup.stamp extract
	@mkdir -p build/parasitics; for case in $(PARASITIC_CASES); do \
	  at=$$($(PYTHON) -m measure.parasitics options $$case) || exit 1; \
	  echo "$(SIGNOFF) sim $(CONFIG) sp noise loop --corner tt --samples 0 -j 2 --out build/parasitics/$$case $$at"; \
	  $(SIGNOFF) sim $(CONFIG) sp noise loop --corner tt --samples 0 -j 2 --out build/parasitics/$$case $$at \
	    > build/parasitics/$$case.log 2>&1 || echo "$$case: signoff sim exited $$?, see build/parasitics/$$case.log"; \
	done
	$(PYTHON) -m measure.parasitics table build/parasitics build/parasitics.csv

# Transistor two-tone run at 2.439 and 2.441 GHz, -35 and -34 dBm a tone, at tt and
# ss_cold on the extracted leaves, to check the model's IIP3 (outside CI)
two-tone: build/setup.stamp extract
	$(SIGNOFF) sim benches/two_tone.toml two_tone --corner tt,ss_cold --samples 0 -j 2 --out build/two_tone
	@cat build/two_tone/spec/table.md
	@grep "iip3\|slope" build/two_tone/spec/two_tone/*/post.log

# S-parameters from 0.1 to 10 GHz at the five corners on the extracted leaves, as Touchstone files
TOUCHSTONE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
touchstone: build/setup.stamp extract
	$(SIGNOFF) sim $(CONFIG) sp --corner $(TOUCHSTONE_CORNERS) --samples 0 -j 2 --out build/touchstone/runs
	$(PYTHON) -m measure.touchstone build/touchstone/runs build/touchstone $(TOUCHSTONE_CORNERS)

# Every corner, mismatch and row, as CI runs it
signoff: extract
	$(SIGNOFF) run $(CONFIG)
	for leaf in $(LEAVES); do $(SIGNOFF) run signoff/$$leaf.toml || exit 1; done

clean:
	rm -rf build
