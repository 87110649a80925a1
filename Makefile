SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
CONFIG := signoff/sigwren.toml
SINGLE ?= build/signoff/sigwren/spec/values.csv

.PHONY: setup check test signoff loop blocks logic model tables deck drift drift-tables drift-plots band-step crossings window-offset plots noise-plot noise-check reach wireload results clean

setup:
	python3 -m pip install -q -r requirements.txt

# the test command: unit tests, then the whole sign-off
check: test signoff

test: setup
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the closed loop at one corner, by hand
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the blocks bench and the model at one corner, by hand
blocks: setup
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# the model alone on the last blocks run at a corner: make model CORNER=ss
model:
	python3 -m model build/signoff/sigwren.sim.blocks/spec/blocks/$(CORNER)/blocks.json

# the logic's cocotb bench and reset test
logic: setup
	signoff sim $(CONFIG) logic

# the logic bench's corner records, regenerated from the blocks bench at each corner
tables: setup
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) blocks --corner $$corner; \
	  cp build/signoff/sigwren.sim.blocks/spec/blocks/$$corner/blocks.json tests/cases/blocks_$$corner.json; \
	done

# one block bench at one corner: make deck BENCH=ring CORNER=ss
deck:
	python3 benches/deck.py benches/$(BENCH).sp --corner $(CORNER)

# transistor records of the four extremes of temperature and supply on the typical process, outside CI
drift-tables: setup
	python3 benches/drift.py

# the drift cases on the model, from the committed records
drift:
	mkdir -p build
	python3 benches/drift_bench.py | tee build/drift.txt

drift-plots:
	python3 -m pip install -q matplotlib
	python3 benches/plot_drift.py

# every block deck and the blocks bench at the four crossings, outside CI; writes doc/crossings.rst
crossings: setup
	python3 benches/crossings.py

# trip points of the window comparators under threshold mismatch, outside CI
window-offset: setup
	mkdir -p build
	python3 benches/window_offset.py --corner $(CORNER) --seeds 16 --jobs 3 --record tests/cases/window_offset.json | tee build/window_offset_$(CORNER).txt

# one band step of the closed transistor loop at ss, outside CI
band-step: setup
	mkdir -p build
	python3 benches/band_step.py | tee build/band_step.txt

# tuning and lock plots from the last loop run: make plots CORNER=tt
plots:
	python3 -m pip install -q matplotlib
	python3 benches/plots.py build/signoff/sigwren.sim.loop/spec/loop/$(CORNER) --corner $(CORNER)

# phase noise by source at ss from a blocks run: make blocks CORNER=ss, then make noise-plot
RECORD ?= build/signoff/sigwren.sim.blocks/spec/blocks/ss/blocks.json
noise-plot:
	python3 -m pip install -q matplotlib
	python3 benches/plot_noise.py $(RECORD)

# the noise view against FM tones injected at vn on transistors at ss, outside CI: make noise-check RECORD=PATH
noise-check: setup
	mkdir -p build
	python3 benches/noise_check.py $(RECORD) --out build/noise_check | tee build/noise_check.txt

# the end bands of the table under mismatch at one corner, by hand: make reach CORNER=ff
reach: setup
	signoff sim $(CONFIG) reach --corner $(CORNER)

# every bench at every corner with each wire load doubled, beside the last sign-off run, outside CI.
# The sim's failures are kept in the record, since a bench that fails at 2x is a result.
wireload: setup
	test -f $(SINGLE) || { echo "wireload: no sign-off figures in $(SINGLE); run make signoff first" >&2; exit 1; }
	mkdir -p build
	status=0; signoff sim $(CONFIG) blocks loop duty logic --at cwire=0.30e-15 --out build/wireload \
	  > build/wireload.log 2>&1 || status=$$?; echo "signoff sim exit status $$status" >> build/wireload.log
	python3 benches/wireload.py --single $(SINGLE) --double build/wireload/spec/values.csv > build/wireload.rst
	{ cat build/wireload.rst; echo; echo "Lines of the doubled run's log that name a row, a failure or the exit status::"; echo; \
	  grep -E '^row |failed|exit status' build/wireload.log | sed 's/^/    /'; } > doc/wireload.rst

# the datasheet's results table from a sign-off run: make results RUN="the sign-off run of revision X"
RUN ?= the sign-off run in $(SINGLE)
results:
	python3 benches/results.py $(SINGLE) --run "$(RUN)" > doc/results.rst

clean:
	rm -rf build
