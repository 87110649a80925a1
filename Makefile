CORNER ?= tt
CONFIG := signoff/sigwren.toml

.PHONY: check test signoff loop deck clean

# the test command: unit tests, then the whole sign-off
check: test signoff

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the closed loop at one corner, by hand
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one block bench at one corner: make deck BENCH=ring CORNER=ss
deck:
	python3 benches/deck.py benches/$(BENCH).sp --corner $(CORNER)

clean:
	rm -rf build
