# gate loop: margin and supply-gain peak at 20 mA

## 1. Failure

The loop VOUT, C_F, d, mirror, a, second stage, PG, pass device, VOUT, broken at C_F's VOUT plate (gate_loop bench, extracted core), had 7.8 deg of margin at 27.0 MHz at tt, VIN 2.0 V, 20 mA, and |VOUT/VIN| rose to +20.1 dB near 27.5 MHz (`signoff sim signoff/ldo.toml gate_loop --corner tt`, 2026-12-23). At ss -20 C, VIN 2.0 V the regulation loop crossed unity a third time near 27 MHz and pm_full read 29.6 deg.

## 2. Cause

Below the d pole (2.9 MHz) node d passes s C_F VOUT into the mirror, and the second stage integrates it on C_C, so the gate loop's gain is about (C_F/C_C) g_m,pass/(omega C_L), which is far above unity at 20 mA. Above the d pole the gain becomes g_m3 (R_Z + 1/(s C_C)) g_m,pass/(s C_L). The R_Z zero (4.1 MHz) turns it into a single slope, but it crosses unity near 27 MHz, beyond the PG pole (10.3 MHz) and close to the node-a pole (32.6 MHz), where the phase is gone (tools/gate_poles.py on the same run).

## 3. Attempts

Each row was run on the leaf schematics with the codes fixed at C_B 4 and output 8, ideal capacitors standing in for MIM units, at tt and ss -20 C, VIN 2.0 V, 20 mA. The gate-loop figures are from the gate_loop bench, the regulation-loop figures from the stability bench.

| Change | Gate loop, tt / ss (deg) | Supply-gain peak, tt (dB) | Side effect |
|---|---|---|---|
| R_Z halved, OTA tail 3 to 2.25 uA | 28.0 / 31.4 | +8.5 | regulation-loop crossover falls from 1.6 to 1.3 MHz, which costs rejection at 100 kHz |
| C_C through a PMOS common-gate buffer whose source follows VIN, in place of R_Z | -57.7 / -57.9 | no meaning, the loop is unstable | the gate loop loses the R_Z zero it rests on; the stability bench still reads 104 deg, because it does not break this loop |
| C_X = 3 pF from VOUT to PG | 60.1 / 62.2 | +5.1 | 50 uA margin at fast_hot falls from 46.0 to 40.8 deg, low-power 2 mA gate loop 39 deg |
| C_X = 8 pF, R_Z 92 um (24 kOhm), C_C 47 units (kept) | 64.5 / 64.8 | +5.4 | 50 uA margin at fast_hot 47.4 deg; the gate loop above 50 deg at the ten other load, mode and corner points run |
| C_X = 6 pF, R_Z 72 um, C_C doubled | 71.8 / 71.6 | +4.8 | best margins, but 41 more array units make the core 17 um wider and 38 um taller |

The supply-gain peak of psr_peak has three attempts of its own, all at tt, VIN 2.0 V, 20 mA:

| Change | Supply-gain peak (dB) | Side effect |
|---|---|---|
| C_X = 10 pF | +2.3 | 50 uA margin at fast_hot 29.9 deg |
| C_X = 3 pF with C_Y = 10 pF from VIN to PG | +5.8 | 50 uA margin at fast_hot 31.5 deg, C_Y only lowers the C_X loop's gain |
| C_X = 3 pF with 5 pF from PG to VSS | +11.2 | confirms the cause below |

## 4. Cause of the remaining peak

Above the regulation loop's crossover the pass gate is held by its capacitances alone. With C_vin from PG to VIN (mostly C_gs), C_vout from PG to VOUT (C_gd and C_X) and C_gnd to nodes that do not follow VIN (C_C through R_Z to node a), the pass current vanishes only when v(PG) = v(VIN), which needs v(VOUT)/v(VIN) = (C_vout + C_gnd)/C_vout. With C_X = 8 pF and C_C = 3.5 pF that is about +3 dB, and the C_X loop's own response near its crossover adds the rest. A capacitor from VIN to PG does not change the ratio. The peak therefore cannot reach 0 dB while C_C returns to node a, and the loop cannot keep its margin without C_C.

## 5. Status

The kept compensation meets gate_loop_pm, gate_loop_pm_low, gate_peak_full and gate_peak_low and the pm rows at both ends of VIN; psr_peak and psr_peak_low stay pending with their best figures in signoff/pending.
