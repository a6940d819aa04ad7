# A fault patch that no longer applied

The clean-clone CI run after the control gates' sizes were given their reasons ended in SIGNOFF FAIL for signoff/rakwa.toml: the fault check could not apply tests/faults/trim_gate_without_en.patch ("1 out of 1 hunk FAILED" on design/control.sp), so the fault was not tested at all.

- Cause: end-of-line comments were added to the two lines of trim4's NAND stack in design/control.sp after the patch had been made, so the patch's context and removed lines no longer matched. Nothing in the tests applied the patches; only the sign-off fault check did, at the end of CI.
- Fix: the patch was made again against the present control leaf, with the same layout bar and the same schematic edit. The comment on enable's series device in the patched copy now says that it is the deliberate test bug, since "opens the stack with en low" is no longer true there. ap_inn_long_route.patch, which still applied but 8 lines off, was made again too. tests/test_faults.py now applies every patch under tests/faults in a dry run without fuzz to a copy of the files it touches, checks that each patch starts with its deliberate-test-bug header, and that each is named by a sign-off configuration.
