# Model bench: `benches/model.py` hid the `model` package

**Seen.** The first run of `python3 benches/model.py` stopped on "cannot import name 'params' from
partially initialized module 'model'".

**Cause.** Python puts the script's own folder first on its path, so `import model` found the bench file
itself, not the package at the project's root.

**Fix.** The bench drops its own folder from the path before the import and loads its sibling benches
(`model_measure.py`, `logic.py`) by file.
