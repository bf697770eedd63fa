# ldo_divider: feedback pole with the tap tree

## 1. Failure

The pole from VOUT to FB through the divider, the tap tree and the soft-start cell (FB loaded with 0.1 pF, 10 fF of wiring on TAP) must stay above 8 MHz, ten times the highest outer-loop crossover. With the tree alone it did not. The table below gives the -3 dB frequency at ss -20 C for the tree as drawn (PMOS 3u/0.4u, NMOS 1u/0.45u).

| Tree PMOS wells | VIN (V) | Code 0 (MHz) | Code 8 (MHz) | Code 15 (MHz) |
|---|---|---|---|---|
| on VIN | 2.0 | 6.2 | 5.8 | 5.5 |
| on VIN | 1.45 | 5.4 | 5.2 | 5.0 |
| on the tap-side terminal | 2.0 | 9.2 | 8.5 | 8.1 |
| on the tap-side terminal | 1.45 | 9.0 | 8.4 | 7.9 |

With the wells on VIN the worst case is VIN 1.45 V and not 2.0 V, because at 2.0 V the NMOS halves still conduct with 1.0 V of gate drive.

## 2. Cause

The pole is set by capacitance more than by switch resistance. With the tree replaced by a short from the code 8 tap to TAP the pole is 20.6 MHz, so the string (Thevenin resistance of 29 to 37 kOhm) is not the limit on its own. The tree adds its junction and well capacitance and the resistance of four switches in series. Wider switches made it worse: at ss -20 C, VIN 2.0 V and code 15 the pole was 8.5, 8.3, 7.9, 6.5 and 5.1 MHz for PMOS widths of 2, 3, 4, 6 and 8 um.

## 3. Fix

A feed-forward cap_cmim C_FF of 1.25 pF (28.8 um square) is placed from VOUT to TAP, and the separate tap-side wells are kept. C_FF over the remaining capacitance at TAP (about 0.25 pF) matches R_bottom over R_top at code 8 (241 to 48 units). The string pole becomes a close pole-zero doublet, and the small mismatch at codes 0 and 15 leaves a gain step of a few percent. The table below gives the transfer from VOUT to FB with C_FF in place, relative to its value at 300 kHz.

| Corner | VIN (V) | Code | -3 dB below 1 GHz | Gain at 8 MHz | Phase at 0.8 MHz (deg) | Phase at 8 MHz (deg) |
|---|---|---|---|---|---|---|
| ss -20 C | 2.0 | 0 | none | 0.955 | -0.5 | +2.4 |
| ss -20 C | 2.0 | 8 | none | 0.982 | -0.2 | +2.4 |
| ss -20 C | 2.0 | 15 | none | 1.010 | +0.2 | +2.4 |
| ss -20 C | 1.45 | 15 | none | 1.033 | +0.5 | +2.2 |
| tt 27 C | 1.8 | 0 | none | 0.941 | -0.5 | +2.2 |
| ff 85 C | 2.0 | 0 | none | 0.892 | -0.6 | +1.3 |

From 300 kHz to 1 GHz the gain stays within 0.89 and 1.14 of its 300 kHz value at every case run, and the phase within -3.3 and +4.2 degrees. C_FF adds 1.25 pF to VOUT, which is small against the 100 pF load.
