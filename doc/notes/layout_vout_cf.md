# Layout: C_F's plate on a net of its own

## Failure

After C_F's VOUT plate was brought out as the core port VOUT_CF, `make layout` stopped with KeyError 'VOUT_CF' in layout/ldo_core.py, so no GDS was drawn and no bench of signoff/ldo.toml could simulate the extracted core.

## Cause

The layout script names a device's nets by the leaf's own terminals and maps them to the core's nets through the block's port table. The C_F units were given the core's name VOUT_CF instead of the leaf terminal VOUT, so they landed on an internal net of ldo_stage2 that no port or track reached.

## Fix

The C_F units connect D to the leaf terminal VOUT, which the port table maps to VOUT_CF. The layout is drawn again (303.3 x 674.8 um), and `signoff run signoff/ldo_core.toml --only lvs` passed on 2026-12-23.
