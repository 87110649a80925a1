SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
CORNER ?= tt
CONFIG := signoff/sigwren.toml

.PHONY: setup check test signoff loop blocks logic model tables deck drift plots clean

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

# fine-range margin after calibrating at -40 C and 0.665 V, outside CI
drift:
	mkdir -p build
	python3 benches/drift.py | tee build/drift.txt

# tuning and lock plots from the last loop run: make plots CORNER=tt
plots:
	python3 -m pip install -q matplotlib
	python3 benches/plots.py build/signoff/sigwren.sim.loop/spec/loop/$(CORNER) --corner $(CORNER)

clean:
	rm -rf build
