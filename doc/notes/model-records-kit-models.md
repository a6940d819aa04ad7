# Kit devices need their models outside signoff

The copies of the model in `rakwa/model_records.py` are now fed by the benches' bias generator, a kit PMOS mirror, so their deck includes the corner header. A model deck with kit devices, run by hand outside signoff, stopped on its first kit device with "Unable to find definition of model". The same deck runs inside `signoff sim`.

- Cause: the kit's devices are compiled OSDI models (PSP and r3_cmc), and the corner header only names the model libraries. Inside signoff an init file of its own loads the OSDI files. `make model` runs the records outside signoff, where no init file loads them.
- Fix: the copies deck loads the kit's OSDI files with `pre_osdi`, from the `osdi` folder beside the model libraries that the corner header names, before the model's own. A missing file or a header without a kit library stops the records. A file loaded twice, by an init file as well, does no harm.
