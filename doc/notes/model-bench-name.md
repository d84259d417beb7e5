# Model bench: a bench script named `model.py` hid the `model` package

**Seen.** The first run of `python3 benches/model.py` stopped on "cannot import name 'params' from
partially initialized module 'model'".

**Cause.** Python puts the script's own folder first on its path, so `import model` found the bench file
itself, not the package at the project's root.

**Fix.** The bench script is `benches/model_bench.py` (the bench is still named `model`); it loads its
sibling benches (`model_measure.py`, `logic.py`) by file.
