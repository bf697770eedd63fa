# Machine paths in committed documents

## Failure

doc/model_records.rst named its parameter files under a temporary folder of the machine that ran CI, doc/notes/model_psr.md named its runs there, and the footers of the datasheet's curves printed the absolute folder of the plot run.

## Cause

model/records.py wrote each parameter file and each model command with the path it was given, and tools/plots.py put the resolved run folder into its footer.

## Fix

model/records.py names a file outside the checkout from the build folder of its own checkout, and can name the run that wrote the files (option --run-label). tools/plots.py names the run by its make target and date only, in the footer and in the PNG's Comment chunk. The curves were redrawn from `make plot-run PLOT_JOBS=1` of 2026-12-23 21:55 UTC, on the same circuit as before. tests/doc_paths.py (part of `make unit-test`) fails on any absolute path in the text of every committed file under doc/, in README.md and in the text chunks of the committed PNGs, and is checked on a planted and a clean case in tests/cases/.
