# Epicycle-Tx: fractional-N transmit clock PLL, IHP SG13G2.
#   make        the main job: the whole transistor loop at the typical corner (lock, power);
#               several hours with the first-cut blocks (doc/notes/loop-simulation-cost.md)
#   make vco    the oscillator bench at the typical corner (about an hour)
#   make test   unit tests of the reference model and the benches' measurements, then the
#               project's sign-off run (signoff run signoff/epicycle.toml)
# signoff, ngspice, Icarus Verilog and the kit are tools of this machine (see README).

PYTHON ?= python3
CONFIG := signoff/epicycle.toml

.PHONY: all loop vco test unit signoff lock clean

all: loop

loop:
	signoff sim $(CONFIG) loop_full --corner tt

vco:
	signoff sim $(CONFIG) vco_full --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
