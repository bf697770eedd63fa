# stability: phase margin at 50 uA, fast_hot

## 1. Failure

pm_full reads 39.0 deg at fast_hot, 50 uA, against 45 deg. The pass device is in weak inversion there, so its g_m falls as 1/T, while the PTAT tail raises g_m1. The outer crossover then sits on the pole that C_F sets with C_C and the load (p2 = g_m,pass C_F / (2 pi C_C C_L)).

## 2. Attempts

Each attempt was run with `signoff sim signoff/ldo.toml stability --corner fast_hot --samples 0` on the schematic (2026-12-23), with the 20 mA figure of the loop-gain peak row (gate_peak_full) from the same bench at tt, because the same ratio C_F/C_C sets both.

| Attempt | Change | pm_full, fast_hot 50 uA (deg) | gate peak, tt 20 mA (dB) | Side effect |
|---|---|---|---|---|
| 0 | none (C_F 2 pF, tail 2 uA, R_Z 13 kOhm) | 39.0 | -4.9 | undershoot 208.5 mV at tt |
| 1 | C_F 3 pF with a 3 uA tail, same crossover | 43.3 | -1.3 | undershoot 181.6 mV at tt, C_B bank re-centred (6 fixed units) |
| 2 | attempt 1 with R_Z 7.8 kOhm | 34.2 | -3.8 | worse margin |
| 3 | attempt 1 with 3 kOhm in series with C_F | 42.4 | -0.02 | worse peak |

## 3. Status

Attempt 1 is kept, because it also brings the undershoot inside its row. pm_full stays open at fast_hot with its best figure of 43.3 deg. The margin and the gate-loop peak pull the same ratio in opposite directions, so meeting both needs a higher pole at node d or at PG at 20 mA (a larger mirror current, or a faster second stage at full load), which costs ground current that the low-power row has little of.
