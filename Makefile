# ==============================================================================
# Makefile: Epicycle-Tx main job, tests and long sweeps
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/epicycle.toml
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all loop test unit signoff lock tuning loop-full divider-mash crossings clean

# ---- main job: the loop bench at tt -------------------------------------------
all: loop

loop:
	signoff sim $(CONFIG) loop --corner tt --out build/loop

# ---- tests: unit tests, then every sign-off configuration -----------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

lock:
	signoff lock

# ---- long runs outside CI -----------------------------------------------------
tuning:
	signoff sim $(CONFIG) tuning --corner tt --out build/tuning

loop-full:
	signoff sim $(CONFIG) loop_full --corner tt --out build/loop-full

divider-mash:
	signoff sim $(CONFIG) divider_mash --corner tt --out build/divider-mash

crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
