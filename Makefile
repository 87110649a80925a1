SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

# settings
CORNER ?= tt
DECK ?= ring
CONFIG := signoff/sigwren.toml
BUILD := build
SIGNOFF_RUN := $(BUILD)/signoff/sigwren/spec/values.csv
BLOCKS_RUN := $(BUILD)/signoff/sigwren.sim.blocks/spec/blocks/$(CORNER)/blocks.json
LOOP_RUN := $(BUILD)/signoff/sigwren.sim.loop/spec/loop/$(CORNER)
BLOCKS_SS := $(BUILD)/signoff/sigwren.sim.blocks/spec/blocks/ss/blocks.json
RECORD ?= $(if $(wildcard $(BLOCKS_SS)),$(BLOCKS_SS),tests/cases/blocks_ss.json)
RUN ?= the sign-off run in $(SIGNOFF_RUN)
PYTHON := python3

.PHONY: setup check test signoff \
	loop blocks reach logic model deck \
	tables drift-tables drift crossings window-offset band-step noise-check wireload junctions logic-power \
	results plots drift-plots noise-plot clean

# set-up and the test command
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

check: test signoff

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one sign-off bench at one corner, by hand
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

blocks: setup
	signoff sim $(CONFIG) blocks --corner $(CORNER)

reach: setup
	signoff sim $(CONFIG) reach --corner $(CORNER)

logic: setup
	signoff sim $(CONFIG) logic

# the model on the last blocks run at CORNER, or on the committed record when there is none
model:
	if [ -f $(BLOCKS_RUN) ]; then record=$(BLOCKS_RUN); else record=tests/cases/blocks_$(CORNER).json; fi; \
	echo "model: $$record"; $(PYTHON) -m model $$record

# one block deck at one corner: make deck DECK=ring CORNER=ss
deck:
	$(PYTHON) -m measure.deck decks/$(DECK).sp --corner $(CORNER)

# studies outside CI, each recorded in the file it names
tables: setup
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) blocks --corner $$corner; \
	  cp $(BUILD)/signoff/sigwren.sim.blocks/spec/blocks/$$corner/blocks.json tests/cases/blocks_$$corner.json; \
	done

drift-tables: setup
	$(PYTHON) -m studies.drift_records

drift:
	mkdir -p $(BUILD)
	$(PYTHON) -m benches.drift_bench | tee $(BUILD)/drift.txt

crossings: setup
	$(PYTHON) -m studies.crossings

window-offset: setup
	mkdir -p $(BUILD)
	$(PYTHON) -m studies.window_offset --corner $(CORNER) --seeds 16 --jobs 3 --record tests/cases/window_offset.json \
	  | tee $(BUILD)/window_offset_$(CORNER).txt

band-step: setup
	mkdir -p $(BUILD)
	$(PYTHON) -m studies.band_step | tee $(BUILD)/band_step.txt

noise-check: setup
	mkdir -p $(BUILD)
	$(PYTHON) -m studies.noise_check $(RECORD) --out $(BUILD)/noise_check | tee $(BUILD)/noise_check.txt

# The doubled run's failures are kept in the report, since a bench that fails at 2x is a result.
wireload: setup
	test -f $(SIGNOFF_RUN) || { echo "wireload: no sign-off figures in $(SIGNOFF_RUN); run make signoff first" >&2; exit 1; }
	mkdir -p $(BUILD)
	status=0; signoff sim $(CONFIG) blocks loop duty logic --at cwire=0.30e-15 --out $(BUILD)/wireload \
	  > $(BUILD)/wireload.log 2>&1 || status=$$?; echo "signoff sim exit status $$status" >> $(BUILD)/wireload.log
	$(PYTHON) -m studies.wireload --single $(SIGNOFF_RUN) --double $(BUILD)/wireload/spec/values.csv > $(BUILD)/wireload.rst
	{ cat $(BUILD)/wireload.rst; echo; echo "Lines of the doubled run's log that name a row, a failure or the exit status::"; echo; \
	  grep -E '^row |failed|exit status' $(BUILD)/wireload.log | sed 's/^/    /'; } > doc/reports/wireload.rst

# the routed logic's power, which the loop bench adds at tt: make logic-power RUN="the flow bench at revision X"
logic-power: setup
	signoff sim $(CONFIG) flow
	$(PYTHON) -m studies.logic_power $(BUILD)/signoff/sigwren.sim.flow/spec/flow/tt/command.log --run "$(RUN)" \
	  > $(BUILD)/logic_power.json
	mv $(BUILD)/logic_power.json tests/cases/logic_power.json

# The doubled runs use a copy of the tree whose junction rule has junction_scale 2, because the benches'
# header appends the rule after signoff's parameters and its default would win over --at.
JUNCTIONS := $(BUILD)/junctions
JUNCTION_RUNS := $(foreach deck,ring prescaler,$(foreach corner,tt ss ff,$(deck):$(corner)))

junctions: setup
	rm -rf $(JUNCTIONS)
	mkdir -p $(JUNCTIONS)/x1 $(JUNCTIONS)/x2 $(JUNCTIONS)/tree
	git ls-files -z | xargs -0 cp --parents -t $(JUNCTIONS)/tree
	sed -i 's/^\.param junction_scale=1$$/.param junction_scale=2/' $(JUNCTIONS)/tree/spice/junction.sp
	cp spice/junction.sp $(JUNCTIONS)/x1/junction.sp
	cp $(JUNCTIONS)/tree/spice/junction.sp $(JUNCTIONS)/x2/junction.sp
	root=$$PWD; for scale in 1 2; do \
	  tree=$$root; [ $$scale = 1 ] || tree=$$root/$(JUNCTIONS)/tree; out=$$root/$(JUNCTIONS)/x$$scale; \
	  for run in $(JUNCTION_RUNS); do echo "$$tree $$out $${run%:*} $${run#*:}"; done; \
	done | xargs -P $$(nproc) -L 1 bash -c 'cd $$0 && { status=0; $(PYTHON) -m measure.deck decks/$$2.sp --corner $$3 \
	  --dir $$1/$$2/$$3 > $$1/$$2_$$3.txt 2>&1 || status=$$?; echo "exit status $$status" >> $$1/$$2_$$3.txt; }'
	root=$$PWD; for scale in 1 2; do \
	  tree=$$root; [ $$scale = 1 ] || tree=$$root/$(JUNCTIONS)/tree; out=$$root/$(JUNCTIONS)/x$$scale; \
	  status=0; (cd $$tree && signoff sim $(CONFIG) reach duty --out $$out/signoff) > $$out/signoff.log 2>&1 || status=$$?; \
	  echo "signoff sim exit status $$status" >> $$out/signoff.log; \
	done
	$(PYTHON) -m studies.junctions --single $(JUNCTIONS)/x1 --double $(JUNCTIONS)/x2 \
	  --revision "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')" > $(JUNCTIONS)/junctions.rst
	{ cat $(JUNCTIONS)/junctions.rst; for scale in 1 2; do echo; echo "Lines of the $${scale}x sign-off log that name a row, a failure or the exit status::"; echo; \
	  grep -E '^row |failed|exit status' $(JUNCTIONS)/x$$scale/signoff.log | sed 's/^/    /'; done; } > doc/reports/junctions.rst

# reports and plots: make results RUN="the sign-off run of revision X"
results:
	$(PYTHON) -m studies.results $(SIGNOFF_RUN) --run "$(RUN)" > doc/reports/results.rst
	$(PYTHON) -m studies.results $(SIGNOFF_RUN) --run "$(RUN)" --markdown --readme README.md

plots: setup
	$(PYTHON) -m studies.plot_loop $(LOOP_RUN) --corner $(CORNER)

drift-plots: setup
	$(PYTHON) -m studies.plot_drift

noise-plot: setup
	$(PYTHON) -m studies.plot_noise $(RECORD)

clean:
	rm -rf $(BUILD)
