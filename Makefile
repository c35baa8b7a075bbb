# ==============================================================================
# Makefile: Epicycle-Tx main job, tests and long sweeps
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/epicycle.toml
CONFIGS := $(wildcard signoff/*.toml)
RUNS    := $(filter-out %.limits.toml,$(CONFIGS))

# one thread a process: the benches' NumPy and SciPy run beside ngspice on every core
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS      = 1

.PHONY: all coldstart loop plots model-params test unit signoff lock tuning spur loop-full divider-mash crossings clean

# ---- main job: a cold start at tt, the logic's RTL around the loop model ------
all: coldstart

coldstart:
	$(PYTHON) benches/coldstart.py

# ---- both loop benches at tt, side by side ------------------------------------

loop:
	@rm -rf build/loop; mkdir -p build/loop
	@signoff sim $(CONFIG) loop_a --corner tt --out build/loop/loop_a > build/loop/loop_a.log 2>&1 & a=$$!; \
	signoff sim $(CONFIG) loop_b --corner tt --out build/loop/loop_b > build/loop/loop_b.log 2>&1 & b=$$!; \
	$(PYTHON) benches/progress.py build/loop/loop_a $$a build/loop/loop_b $$b; \
	status=0; wait $$a || status=1; wait $$b || status=1; \
	cat build/loop/loop_a.log build/loop/loop_b.log; exit $$status

# ---- tests: unit tests, then every sign-off configuration at once -------------
# The drawn cells' short runs take the cores that the loop bench leaves idle.
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build/ci; status=0; pids=""; \
	for config in $(RUNS); do \
	  name=$$(basename $$config .toml); jobs=""; \
	  [ "$$config" = "$(CONFIG)" ] || jobs="-j 2"; \
	  signoff run $$config $$jobs > build/ci/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do \
	  echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$status

lock:
	signoff lock

# ---- plots and generated files ------------------------------------------------
plots: coldstart
	$(PYTHON) benches/plots.py

# the typical corner's model parameters, which the logic bench reads
model-params:
	signoff sim $(CONFIG) modelparams --corner tt --out build/model-params
	cp build/model-params/spec/modelparams/tt/params.json model/params_tt.json

# ---- long runs outside CI -----------------------------------------------------
tuning:
	signoff sim $(CONFIG) tuning --corner tt --out build/tuning

spur:
	signoff sim $(CONFIG) spur --out build/spur -j 3

loop-full:
	signoff sim $(CONFIG) loop_full --corner tt --out build/loop-full

divider-mash:
	signoff sim $(CONFIG) divider_mash --corner tt --out build/divider-mash

crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
