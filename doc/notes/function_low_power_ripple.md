# function: buck ripple in low-power mode after the gate-loop compensation

## 1. Failure

The function bench puts a 2.5 MHz, 50 mVpp triangle on VIN and takes the largest |VOUT - 1.200 V| over its settled windows. With C_X = 8 pF from PG to VOUT, as the gate-loop compensation first landed, it read 21.50 mV at slow_cold against 20 mV (`signoff sim signoff/ldo.toml function --corner slow_cold -j 1`, extracted core, 2026-12-24 03:00 UTC, on a copy of the project at that design). The clean-clone CI run of 2026-12-23 16:08 UTC, before C_X, read 13.17 mV there. The corner verification of the compensation ran the stability, gate_loop, psr and load_step benches but not function, so the miss was found only when CI's first step, `make function`, failed on a later design.

## 2. Cause

The worst window is the low-power one at 1 mA (75 to 80 us), where VOUT swings from 1.1850 to 1.2201 V, 35 mVpp for 50 mVpp on VIN. The other windows stay within 1.1889 and 1.2095 V. Broken at C_F's VOUT plate in low power at 1 mA, slow_cold, VIN 1.45 V, the gate loop has 67.3 degrees, but |VOUT/VIN| peaks at +1.34 dB at 4.57 MHz (`signoff sim signoff/ldo.toml gate_loop --corner slow_cold --at mode=0 --at iload=1e-3 -j 2`, 2026-12-24). C_X slows the gate loop, so in low power its supply-gain peak moves down towards the buck's frequency, and the ripple at 2.5 MHz passes with little loss.

## 3. Attempts

Each figure is the function row at slow_cold from `signoff sim signoff/ldo.toml function --corner slow_cold -j 1` on the extracted core, 2026-12-24, on copies of the project that differ only in the leaves named.

| Design | function, slow_cold (mV) | Side effect |
|---|---|---|
| C_X as first landed | 21.50 | none |
| with the mismatch changes to ldo_stage2 (MSD 4/4, M6 180/4) and ldo_ota (boost sinks 32/4 undegenerated, M3 and M4 at 15/2.5) | 20.09 | mode_offset_sigma 3.28 mV |
| the same without the ldo_ota change | 19.84 | mode_offset_sigma rises again (doc/notes/mismatch_mode_offset.md) |
| the same without the ldo_stage2 change | 21.78 | none |

The longer M6 (L = 4 um) lowers the output conductance at PG, which holds PG closer to VIN above the loop's crossover. The design kept is the third row.

## 4. Status

The figures above were read in the function bench's low-power window at 75 to 80 us, before the bias currents had settled after the change to low power. Settled, the design kept reads 21.84 mV at slow_cold, and the row is open; doc/notes/ripple_low_power.md gives the settled figures, the cause and three attempts.
