# Main command on a fresh clone

## Failure

On a fresh clone, `make function` stopped with "layout of ldo_core: there is no file build/gds/ldo_core.gds". CI passed, because `make test` draws the layout before it simulates.

## Cause

The target built the netlists only. signoff/ldo.toml simulates ldo_core from the netlist extracted from build/gds/ldo_core.gds, and `signoff sim` draws no layout.

## Fix

Every target that simulates signoff/ldo.toml (function, signoff, plot-run) depends on both netlist and layout. .ci/run runs `make function` first on its clean checkout, ahead of `make test`, so a missing prerequisite fails CI.
