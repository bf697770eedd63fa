# startup: soft-start lost at ff 85 C, VIN 1.45 V, worst-case passives

## 1. Failure

In the crossing run of 2026-12-23 at 15:34 UTC (`signoff run crossings/ldo_crossings.toml -j 3`, leaf schematics), the startup bench at ff, 85 C, VIN 1.45 V with worst-case passives read overshoot_full 9.99 % and overshoot_low 19.97 % against 5 %. VOUT reached 90 % of its final value 0.91 us after EN (1.32 V peak in full mode, 1.44 V in low-power mode), so the soft-start ramp did not hold it. The re-enable after 5 us off was met (0.0014 %). The other five crossings were met.

## 2. Cause

The case was repeated on the circuit before the Miller capacitor C_X (`signoff sim crossings/ldo_crossings.toml startup --corner fast_hot_1v45_wcs`, 2026-12-23), which gave the same figures. A copy of its run deck with more nodes saved (full mode, trim codes of that run, `tran 5n 12u`) gave the waveform in the table below, next to the same deck on the circuit with C_X. EN rises at 1.00 us and RDY at 1.39 us.

| Time (us) | a, before (V) | FB, before (V) | PG, before (V) | VOUT, before (V) | a, with C_X (V) | FB, with C_X (V) | PG, with C_X (V) | VOUT, with C_X (V) |
|---|---|---|---|---|---|---|---|---|
| 1.40 | 1.420 | 1.010 | 1.450 | 0.000 | 1.416 | 1.010 | 1.450 | 0.000 |
| 1.50 | 1.370 | 0.978 | 1.429 | -0.003 | 1.375 | 0.977 | 1.439 | -0.004 |
| 1.60 | 1.257 | 0.946 | 1.327 | -0.007 | 1.311 | 0.943 | 1.389 | -0.011 |
| 1.70 | 1.006 | 0.931 | 1.085 | 0.008 | 1.177 | 0.906 | 1.270 | -0.023 |
| 1.80 | 0.841 | 1.300 | 0.978 | 0.490 | 1.005 | 0.880 | 1.122 | -0.024 |
| 1.90 | 0.803 | 1.644 | 1.005 | 1.059 | 0.893 | 0.939 | 1.052 | 0.079 |
| 2.00 | 0.782 | 1.621 | 1.062 | 1.281 | 0.832 | 1.035 | 1.057 | 0.226 |
| 2.50 | 0.661 | 1.403 | 1.399 | 1.096 | 0.790 | 0.928 | 1.223 | 0.226 |
| 3.00 | 0.435 | 1.127 | 1.427 | 0.825 | 0.789 | 0.855 | 1.089 | 0.250 |
| 4.00 | 0.774 | 0.644 | 1.128 | 0.354 | 0.759 | 0.955 | 1.100 | 0.561 |

When RDY releases the precharge, C_SS starts to discharge through R_SS and FB falls below REF, but the OTA and the second stage are still leaving their disabled state, so PG does not move until about 1.5 us. By then FB is 50 to 70 mV below REF. The loop answers that error at full slew, PG falls to 0.98 V, and the pass device charges the 100 pF load from 0 to 1.28 V in about 0.3 us, faster than the second stage can return PG. The step on TAP is coupled through C_SS onto FB, which rises to 1.64 V. The loop then shuts the pass device, VOUT falls to 0.35 V at 4.0 us with the 50 uA load, and rises again with the ramp from there. The precharge itself is exact (FB 1.000 V before RDY).

With best-case passives at the same corner (the same copy with the bcs sections of the kit's resistor, capacitor and HBT corners), the soft-start time constant is shorter and FB falls further (0.67 V), but PG returns above 1.2 V within 0.2 us and VOUT peaks at 0.10 V before the ramp, so the case did not fail there. The traces at other corners were not run.

## 3. Fix

C_X, 8 pF from PG to VOUT in ldo_pass, was added for the gate loop. It also feeds every rise of VOUT straight back to PG, so the slew of VOUT is set by the second stage's current into C_X. In the table above VOUT stops at 0.23 V and then follows the ramp, and PG stays above 1.04 V. FB still falls up to 173 mV below REF (at 2.8 us) before the loop takes hold, but VOUT does not overshoot.

No change of ldo_softstart was made, so no attempt is recorded. The crossing run of 2026-12-24 at 00:04 UTC (`signoff run crossings/ldo_crossings.toml -j 2`, leaf schematics, 82 minutes) gives the figures in the table below at this crossing. The re-enable after 5 us off read 8.92 us and 0.0015 %.

| Row | Before C_X | With C_X |
|---|---|---|
| startup_full | 0.91 us | 8.93 us |
| startup_low | 0.93 us | 9.19 us |
| overshoot_full | 9.99 % | 0.0015 % |
| overshoot_low | 19.97 % | 0.0017 % |

## 4. Status

The same run meets all four start-up rows at every crossing. The highest overshoot is 0.88 % (low-power mode at ss -20 C, VIN 1.45 V, bcs passives) and the slowest start-up 15.3 us (low-power mode at ss -20 C, VIN 2.0 V, wcs passives). The pending lines of overshoot_full and overshoot_low were removed.
