# function: soft-start tail in the 50 uA window at slow_cold

## 1. Failure

After the injector fix the function bench at slow_cold read 28.2 mV against 20 mV (`signoff sim signoff/ldo.toml function --corner slow_cold --samples 0`, 2026-12-23). The ripple in the 20 mA window was only 11 mVpp. The error came from the 50 uA window (25 to 30 us), where VOUT was still rising from 1.172 to 1.190 V.

## 2. Cause

VOUT follows 1.2 V (1 - exp(-t/tau)) after RDY, with tau = R_SS C_SS. With 2 MOhm of rhigh and 2 pF, tau is about 4 us at tt and longer with the worst-case resistor and capacitor, so the tail has not reached 10 mV of its end 24 us after EN.

## 3. Fix

The eight R_SS segments were shortened from 77 to 58 um (1.5 MOhm, tau about 3 us). The same commands then give 17.1 mV for function at slow_cold, 11.5 us for startup_full and startup_low, and 0.013 and 0.012 % overshoot at slow_cold.

## 4. Extracted core

On the extracted core the row fails again at slow_cold, now from 2.5 MHz ripple (the note psr: 2.5 MHz rejection lost on the extracted core). After the common gate's bias node was decoupled, the full-mode windows hold 12 to 17 mVpp, but the low-power window at 1 mA reads 1.185 to 1.226 V, about 40 mVpp, and the figure is 25.8 mV (`signoff sim signoff/ldo.toml function --corner slow_cold --samples 0`, 2026-12-23). In low-power mode the injector's common gate runs at a quarter of its current, so its input conductance at CGS is too small to pass s C_B VIN at 2.5 MHz, and the low-power loop has less gain there. Keeping the injector at full current in low-power mode costs about 4.5 uA, which the iq_low row (41.5 uA against 45 uA) cannot carry. The row stays open.

## 5. Low-power ripple, cause

Trial decks were run by hand with ngspice on the extracted netlist of the sign-off run at slow_cold (VIN 1.45 V, -20 C), 1 mA, C_B code 5 and output code 8, with the AC rejection read at 100 kHz and 2.5 MHz. The table below gives the rejection after one change each. Low-power mode unless stated.

| Change to the extracted netlist | 100 kHz (dB) | 2.5 MHz (dB) |
|---|---|---|
| none, full mode | -40.1 | -13.6 |
| none | -35.9 | -1.7 |
| bank plates held quiet | -10.8 | +1.2 |
| C_B code 0 | -18.6 | -7.3 |
| injector bias at 7/16 of full current in low power | -39.0 | +2.0 |
| injector bias at full current in low power | -38.2 | +6.6 |
| MCG and MB2 at 8 um | -36.5 | 0.0 |
| 0.5 pF from CGS to VSS | -28.5 | -3.9 |
| 80 kOhm (rhigh) and 0.73 pF (cap_cmim) in series from CGS to VSS | -25.9 | -8.8 |

A larger common-gate current makes the 2.5 MHz ripple worse, not better. The injection current that would null VOUT was found from two further decks (VOUT per volt of VIN with the plates quiet, and VOUT per ampere injected at node a). At 2.5 MHz in low-power mode it is 13.7 uA/V at 34 deg, while the injector delivers 20.6 uA/V at 10 deg at a quarter of its current and 39.4 uA/V at 39 deg at full current. In full mode the null needs 32.0 uA/V at 37 deg and the injector delivers 39.6 uA/V at 39 deg. At 100 kHz the injector delivers within 2 % and 6 deg of the null in both modes. This is consistent with the current that C_F draws from node d being limited at 2.5 MHz by the g_m of the OTA's mirror diode, which runs at a quarter of its current in low power, so the injection has to fall by about half relative to full mode there. Above the pole of CGS the injector delivers about N g_m,CG VIN instead, which does not fall as far and lags more. The fault is too much injection, late in phase, not too little.

A series R-C from CGS to VSS takes part of s C_B VIN above about 2 MHz, where its 80 kOhm shunts the common gate's input. The same decks with the shunt give 15.5 uA/V at 18 deg in low-power mode (1.13 times the null, 16 deg late, against 1.50 times and 24 deg before) and 30.9 uA/V at 41 deg in full mode (0.97 times the null). At 100 kHz the shunt lowers the injection to 0.89 of the null and adds 5 deg of lag at the same code, which costs psr_100k a few dB at the trimmed code.

## 6. Attempts

Each figure was read from the run log of `signoff sim signoff/ldo.toml BENCH --corner CORNER --samples 0` with ldo_core extracted (2026-12-23).

| Attempt | Change | function (mV), tt / slow_cold / fast_hot | Side effect |
|---|---|---|---|
| 0 | none (whole `signoff run` of 05:44 UTC, slow_cold repeated by `signoff sim` at 07:35 UTC) | 18.8 / 25.8 / 17.3 | |
| 1 | RSH (rhigh 0.5 x 25 um, about 80 kOhm) and CSH (cap_cmim 22 um square, 0.73 pF) in series from CGS to VSS, drawn in the injector's rows with the shunt node shielded | 10.0 / 12.2 / 5.8 | psr_100k worst -36.8 / -34.7 / -38.4 dB (was -39.8 / -39.8 / -41.3), psr_2m5 worst -22.7 / -21.4 / -17.2 dB (was -14.3 / -12.3 / -16.1), core 286.5 x 656.6 um (was 284.5 x 557.2 um) |

The runs of attempt 1 started between 08:30 and 08:43 UTC (function at slow_cold 08:30, tt 08:32, fast_hot 08:35, psr at slow_cold 08:34, tt 08:36, fast_hot 08:39, iq at tt 08:39, then slow_cold and fast_hot). The trim chose C_B code 5 and output code 8 at tt and slow_cold, and codes 4 and 9 at fast_hot. The iq bench gives iq_full 126.4 uA and iq_low 41.0 uA at tt, unchanged, because the shunt carries no DC current (90.6 / 30.3 uA at slow_cold and 172.5 / 54.4 uA at fast_hot, where the iq rows do not apply). signoff/ldo_core.toml passes DRC, LVS and the injection row (1700 to 2072 nA/V) on the changed layout (`signoff run signoff/ldo_core.toml`, 2026-12-23, 08:30 UTC). The psr bench with ten mismatch samples at tt (`signoff sim signoff/ldo.toml psr --corner tt --samples 10`, 08:45 UTC) gives psr_100k_mismatch -35.4 dB at worst (sample 7, VIN 1.6 V), against -39.4 dB before. The stability, load_step, startup, mode_change and dc benches were not run on this circuit.

## 7. Status

Attempt 1 is kept. The function row is met at tt, slow_cold and fast_hot on the extracted core. psr_100k keeps 4.7 dB to its limit at slow_cold, 1.6 V, against 9.8 dB before. psr_2m5 now meets its stretch limit at tt and slow_cold and misses it at fast_hot (-17.2 dB).
