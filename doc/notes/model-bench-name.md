# Model bench: its file hid the model package

**Failure.** The model bench's cases stopped in the simulator's Python with "cannot import
name 'mash' from partially initialized module 'model'".

**Cause.** The oscillator bench puts benches/ on sys.path, and the model bench imports it
through modelparams.py, so a file benches/model.py was found before the package model/.

**Fix.** The bench's file is benches/modelbench.py; the bench keeps the name model.
