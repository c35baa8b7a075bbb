# Control logic bench: cocotb found no harness

**Failure.** Run from any script but benches/ctrl/run.py itself, every case stopped with
"No module named 'harness'" in its simulator log.

**Cause.** cocotb's runner hands its own process's sys.path to the simulator's Python as
PYTHONPATH and overwrites the PYTHONPATH given in its environment argument.

**Fix.** benches/ctrl/run.py puts its own folder and the project's root on sys.path when it
is imported.
