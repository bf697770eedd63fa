# Low-power mode: buck ripple takes VOUT out of its window with slow transistors

## 1. Failure

In low-power mode at slow_cold, with the 2.5 MHz, 50 mVpp triangle lying between 1.45 and 1.50 V, VOUT swings from 1.1834 to 1.2216 V at 1 mA and from 1.1837 to 1.2213 V at 2 mA, so |VOUT - 1.200 V| reaches 21.60 and 21.29 mV against 20 mV (`signoff sim signoff/ldo.toml ripple_low -j 6`, ldo_core extracted, 2026-12-24 20:31 UTC). The same run reads 19.47 mV at tt and 17.57 mV at fast_hot with the triangle at the low end of VIN, and at most 17.31 mV with it between 1.95 and 2.0 V.

The slow transistors carry the miss, not the cold. With the slow_cold corner's transistors and passives at 27 C and at 85 C, the triangle between 1.45 and 1.50 V and a 1 mA load, the figure is 22.42 mV (VOUT 1.1822 to 1.2224 V) and 23.24 mV (1.1807 to 1.2232 V), with the same codes, C_B 4 and output 9 (`signoff sim signoff/ldo.toml ripple_low --corner slow_cold --at temp=27,85 --at iload=1e-3 --at vdd=1.475 -j 2`, ldo_core extracted, 2026-12-24 23:44 UTC). The judged corners hold no point with slow transistors at 27 or 85 C, and the crossing runs hold none either, so neither sign-off nor the crossings show these two.

The function bench had reported the locked function row as met at slow_cold (19.84 mV in the clean-clone CI run of 2026-12-24 03:12 UTC), for three reasons:

- its triangle is centred on the corner's own supply, so at slow_cold VIN runs from 1.425 to 1.475 V and the worst part of the range is only half covered;
- it runs low power at 1 mA only;
- its low-power window (75 to 80 us) started 15 us after the change to low power. The mode filter of ldo_bias (R3 with the mirror gates) makes the bias currents follow a MODE edge over tens of microseconds at slow_cold, and the ripple grows with them. In 5 us windows after the change the error read 12.9, 17.8, 19.5, 21.3, 21.5 and 21.55 mV at 0, 10, 15, 30, 40 and 50 us, then stayed within 0.01 mV to 100 us (the deck of `signoff sim signoff/ldo.toml function --corner slow_cold --at vdd=1.475 --at iload=1e-3 -j 1`, 1 mA, run to 160 us outside sign-off, 2026-12-24).

The function bench now runs to 120 us and takes its low-power window at 115 to 120 us. On the design kept it reads 21.84 mV at slow_cold (`signoff sim signoff/ldo.toml function --corner slow_cold -j 1`, 2026-12-24 20:38 UTC). The project row ripple_low (bench/ripple_low.sp) starts the regulator in low-power mode, sets the load to 1 or 2 mA and the triangle's centre to 1.475 or 1.975 V, and reads a window 30 us after the soft-start ends.

## 2. Cause

The figures in this section come from AC runs of the gate_loop deck of `signoff sim signoff/ldo.toml gate_loop --corner slow_cold --at mode=0 --at iload=2e-3 --at vdd=1.475 -j 1` (2026-12-24), run outside sign-off with the codes held at C_B 4 and output 9, the trim's choice at slow_cold.

- |VOUT/VIN| at 2.5 MHz is -0.17 dB. The low-power regulation loop crosses unity near 0.5 MHz, so at 2.5 MHz the pass gate is held mostly by its capacitances. With C_X = 8 pF against C_gs = 4.7 pF (operating point at 2 mA), PG sits closer to VOUT than to VIN, and the pass device couples VIN to VOUT like a diode of about g_m C_X/(C_X + C_gs), some 20 mS with g_m = 31 mS, against 1.6 mS of 100 pF at 2.5 MHz.
- With the bank's plates held quiet, |VOUT/VIN| at 2.5 MHz is 1.02 at 9 degrees. The bank's own path adds 0.61 at 121 degrees, 68 degrees short of cancelling it. In low power the common gate of the injector carries 0.2 uA, and its input pole with the capacitance of CGS and the shunt RSH-CSH lies close to 2.5 MHz.
- VOUT's mean in the window sits 5.5 mV above 1.200 V: the trim at 27 C leaves VOUT about 2.6 mV high at -20 C, and low power adds about 3 mV.

One change at a time gave, at 2.5 MHz: C_X at 6 pF -1.35 dB and at 4 pF -3.50 dB, but with the supply-gain peak at the same point at +2.06 and +2.63 dB against +1.72 dB (psr_peak_low is listed at +1.91 dB); R_Z up by a quarter -1.42 dB, but the gate loop's worst margin fell from 48.6 to 35.2 degrees; 0.25 uA more into the second stage's diode (11 uA more in M6) -2.0 dB; 0.1 uA more into the injector's bias diode (0.6 uA in all) -0.74 dB. C_C larger and the shunt capacitor larger improved the fundamental, but C_C alone made the transient worse (21.8 against 21.3 mV at 2 mA), through the triangle's harmonics. The injector's current is the cheapest lever, at about 2.3 mV of error for 0.6 uA.

## 3. Attempts

The ripple figures of each attempt come from the ripple_low deck of the run in section 1, run outside sign-off at slow_cold, VIN 1.475 V, codes held at C_B 4 and output 9, with each change made in the extracted core's netlist (C_C's extra units as one ideal capacitor of the same 1.5 pF). The gate-loop and stability figures are the worst over the rows' 48 points (three corners, both ends of VIN, both modes) of the gate_loop and stability decks run the same way. The mismatch figures are from `signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 4` and `signoff sim signoff/ldo.toml psr --corner tt --samples 10 -j 4` on the changed design, leaves and layout, 2026-12-24 between 20:00 and 20:30 UTC. Any change in the number of devices redraws every later device's mismatch, so the ten samples are not the same draws as the design's.

| Attempt | Change | ripple_low, 1 mA / 2 mA (mV) | Side effect |
|---|---|---|---|
| 1 | two more IB_INJ units (MP26, 4/4) switched in by MP27 while MODE is low (IB_INJ 1.5 times in low power); CSH 22 to 31 um (0.73 to 1.45 pF); C_C 47 to 67 units; divider units 3 to 3.75 um long, which pays for the injector (iq_low 44.65 uA nominal) | 17.71 / 17.67, without the divider change, which alone moved the 1 mA figure by 0.03 mV | gate loop and peaks better (gate_loop_pm 53.6 deg, psr_peak 5.30 dB, psr_peak_low 1.89 dB), pm_low 56.4 deg; core 312.1 by 697.2 um, DRC, LVS and faults pass; but psr_100k_margin -33.33 dB nominal at tt 1.6 V, psr_100k_mismatch -28.23 dB (the locked row's -30 dB missed), mode_offset_sigma 8.44 mV and iq_low_mismatch 57.39 uA |
| 2 | no new device: CSH 31, 38 or 44 um with C_C 67 units (and the divider of attempt 1) | 20.97, 20.60, 20.39 at 1 mA | not met; CSH at 31 um alone costs 2.6 dB at 100 kHz (tt, 1.6 V, 20 mA, best code), and on the real design mode_offset_sigma read 3.53 mV and iq_low_mismatch 52.18 uA |
| 3 | attempt 1 without the larger CSH | 18.60 / 18.50 | psr_peak_low 1.90 dB over the 2 mA low-power points, psr_100k -36.2 dB at tt 1.6 V; on the real design psr_100k_margin -35.45 dB and psr_100k_mismatch_margin -32.70 dB, but mode_offset_sigma 8.16 mV and iq_low_mismatch 54.18 uA |

Attempts 1 and 3 meet the window, but each worsens mode_offset_sigma (5.81 mV) and iq_low_mismatch (47.97 uA), both listed misses, by more than a tenth, so neither is kept. The injector's DC current passes through its PMOS mirror into node a and out through the NMOS sinks, and their mismatch is an offset current at node a divided by the pair's g_m. As the design stands both scale with MODE, so that offset is the same at the input in both modes and drops out of the mode shift. A leg on in low power only breaks this, which agrees with mode offsets of up to 16.5 mV in single samples of attempt 3. Attempt 2 moves no DC current and does not reach the window.

## 4. Status

The circuit is as before. The rows ripple_low (21.60 mV) and function (21.84 mV, slow_cold) stay open in signoff/pending with these attempts. A low-power injector that does not shift the offset needs its mirror and sinks to scale with the pair's current, or the mode offset trimmed in low power as well.
