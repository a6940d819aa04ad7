# PCell builds of two copies at once

On the clean clone, two planted faults of `signoff/rakwa.toml` failed in their build, with DRC, LVS and every row clean: `make layout` stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'" (miller_cap_oversized_model) and "'/tmp/ntap1_code_pre.py'" (ca_without_cn). A failed build is no catch, so the faults check stood in error.

- Cause: the kit's PCell library writes each module, preprocessed, to the temporary folder under a fixed name, imports it and deletes it. The fault check builds its copies of the project at the same time, so one KLayout run deleted the file that another was about to import. Runs of the layout one at a time never met it, which is why the local sign-off runs passed.
- Fix: the Makefile gives KLayout the temporary folder `build/tmp` of the copy that it builds (TMPDIR), so copies no longer share one.
