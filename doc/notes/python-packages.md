# First use without numpy

In a Python without numpy, `make typ` stopped with `ModuleNotFoundError: No module named 'numpy'`, because only `.ci/run` installed the Python packages.

- Cause: the Makefile assumed the packages that CI installs.
- Fix: the pinned versions live in `requirements.txt`, which `.ci/run` installs from. Every make target that runs Python (typ, corners, crossings, mismatch, trim, pytest and signoff) depends on `python-packages`, which imports numpy and pytest and installs `requirements.txt` with pip only when one of them is missing.
- Check: `make typ` (the channel bench at tt) and `make pytest` were each run from a fresh virtual environment with neither package. Both installed them and went on to pass. `make test` has the same prerequisite.
