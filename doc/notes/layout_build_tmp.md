# Layout build: PCell code clash in the temporary folder

## Failure

`signoff run signoff/ldo_core.toml -j 4` (2026-12-23) failed one of its planted faults with "the fault's build failed": KLayout stopped with FileNotFoundError on via_stack_code_pre.py in the system's temporary folder.

## Cause

The kit's PCell library preprocesses each PCell module into a file of a fixed name in the temporary folder, imports it and deletes it. The fault builds run side by side, so one build deleted the file that another was about to import.

## Fix

The Makefile runs every KLayout script of the layout in a temporary folder of its own (TMPDIR set to a fresh mktemp -d folder). The same run then passed, with every fault caught.
