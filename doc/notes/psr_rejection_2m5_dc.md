# psr: rejection at 2.5 MHz and at 10 Hz

## 1. Failure

At tt 27 C, 20 mA, full mode and trimmed codes (C_B 3, output 9) the rejection misses two stretch rows. The table below gives the three figures of the psr bench with their limits.

| VIN (V) | psr_100k_db (max -30) | psr_2m5_db (max -20) | psr_dc_db (max -60) |
|---|---|---|---|
| 1.6 | -31.2 | -8.5 | -45.9 |
| 2.0 | -35.7 | -23.8 | -39.3 |

## 2. Observations

The 10 Hz figure equals the DC line regulation. The DC bench at mid codes shows VOUT moving 4.7 mV between VIN 2.0 V and 1.45 V at 50 uA, about -41 dB, so the loop gain at low frequency is near 40 dB and not the 60 dB that the row implies.

The best C_B code depends on VIN. The trim runs at 1.8 V and picks code 3, which is the best code at 2.0 V but not at 1.6 V. The table below gives the rejection in dB at each C_B code with the output code held at 9.

| C_B code | 1.6 V, 100 kHz | 1.6 V, 2.5 MHz | 2.0 V, 100 kHz | 2.0 V, 2.5 MHz |
|---|---|---|---|---|
| 0 | -27.2 | -5.7 | -30.8 | -9.5 |
| 1 | -28.4 | -6.7 | -33.2 | -13.0 |
| 2 | -29.7 | -7.7 | -35.4 | -18.1 |
| 3 | -31.2 | -8.5 | -35.7 | -23.8 |
| 4 | -33.0 | -9.0 | -33.9 | -18.7 |
| 5 | -35.0 | -9.3 | -31.4 | -13.9 |
| 6 | -37.1 | -9.3 | -29.2 | -10.8 |
| 7 | -38.4 | -9.2 | -27.4 | -8.6 |
| plates quiet | -20.7 | +1.0 | -23.9 | -1.3 |

At 100 kHz PG follows VIN with a gain of 1.04 at 1.6 V and 1.01 at 2.0 V, and node A with 0.98 and 0.99. The pass device runs at 20 mA with V_DS 0.375 V and V_DSsat 0.240 V at 1.6 V (g_m 0.118 S, g_ds 4.9 mS), and with V_DS 0.780 V at 2.0 V (g_ds 1.1 mS). The higher g_ds at 1.6 V is consistent with the weaker cancellation at that supply.

The C_B trim at 1.8 V fell back to a transient operating point at code 3 in several runs, so the choice of code 3 over code 4 rests on a point that did not converge directly.

## 3. Status

No change was made to the circuit. psr_100k meets its limit at both supplies, with 1.2 dB to spare at 1.6 V.

## 4. Larger mirror boost

The mirror boost was doubled to meet the load-step undershoot (doc/notes/load_step_undershoot.md, section 5, attempt 1). The larger mirror current removes the null near 2.5 MHz that the higher C_B codes gave, and psr_2m5 fell from -19.62 / -19.06 / -18.03 dB to -15.07 / -16.55 / -14.23 dB at tt / slow_cold / fast_hot (runs of 2026-12-23, 13:55 to 14:15 UTC, ldo_core extracted). psr_dc rose by about 5 dB in the same runs. The trade was taken because undershoot and pm_full are locked rows and psr_2m5 is a stretch row that already missed; the function row, which carries the buck ripple, still holds with 10.41 mV at fast_hot.
