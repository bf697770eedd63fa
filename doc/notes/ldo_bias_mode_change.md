# ldo_bias: MODE change restarts the regulator

## 1. Failure

At tt, 27 C, VIN 1.8 V and 2 mA, a change of MODE from low power to full (10 ns edge through 1 kOhm) dropped RDY to 0 V, the PG pull-up turned the pass device off and VOUT fell to 0 V before the soft-start brought it back. The change from full to low power dipped VOUT by 67 mV. The mode_change bench gave 1203 mV and an RDY over VIN of 0.000 (`signoff sim signoff/ldo.toml mode_change --corner tt --at iload=2e-3`, before the fix).

## 2. Cause

The gates of the extra output legs (node pbm) were parked at VIN in low-power mode and switched onto the core node pb in full mode. The charge of about 170 um2 of gate then pulled pb up, the core current collapsed, and the detector node ok fell.

Switching the extra legs in their drains instead (gates always on pb) kept RDY high, but gave -174 and +347 mV at 2 mA. The current steps now came within a few nanoseconds, and the second-stage sink alone accounts for -219 and +468 mV of it, because PG must follow a 67 uA step in the sink faster than the loop can move node a. The drain of a switched leg also fell into triode, and its gate-drain charge moved n1 and pb by about 4 mV, which reached node a through IB_CG.

## 3. Fix

The output mirrors (every output but IB_CG) now hang on their own diode MP30 (node pm). Its sink is a copy of the core current from n1, in two parts: MN17 (0.125 uA) always, and MN18 (0.375 uA), which MN19 steers onto pm in full mode and MN20 steers to VIN in low-power mode. MN18 therefore never stops conducting, so neither n1 nor pb sees a MODE edge, and the output currents move at the pace of pm rather than in one step. MP31 parks pm at VIN while EN is low. The detector and RDY do not depend on MODE.

The figures at tt with trimmed codes (C_B 3, output 9) are given below, from `signoff sim signoff/ldo.toml mode_change --corner tt --samples 0 -j 2`.

| Load | Full to low power (mV) | Low power to full (mV) | Lowest RDY over VIN |
|---|---|---|---|
| 50 uA | 17.9 | 16.7 | 1.000 |
| 1 mA | 13.3 | 18.8 | 1.000 |
| 2 mA | 13.2 | 18.0 | 1.000 |

## 4. Open points

The change is a first cut and is not ready to merge, for two reasons.

1. Newton no longer finds every operating point on its own. The trim of the mode_change bench fell back to ngspice's transient operating point three times at tt (output code 11 read 1.101 V), where the design before the change converged at every code. A trial with .nodeset on pb, n1 and pm converged at every code, so the bias is the cause. A 10 MOhm tie from pm to pb helped in trial decks but did not remove every fallback at 20 mA.
2. Ground current rose from 120.6 to 127.0 uA in full mode and from 36.9 to 41.2 uA in low-power mode at tt (`signoff sim signoff/ldo.toml iq --corner tt`, before and after). The pm branch accounts for 0.5 uA of it. The rest points to the narrow MN17 (1 um) and the higher drain voltage of MN17 and MN18 against the core diode MN1, which raise every output copy.

Filtering pm through 2 MOhm into the output gates (a separate node bypassed until RDY) cut the excursion to 0.7 and 2.4 mV at 2 mA in trial decks, but made the operating point fail more often, and was dropped. Adding 3 pF on pm gave 2.5 and 6.2 mV, but slows pm after EN to about 20 us in low-power mode. The filter was later kept as R3, first without the bypass and then, once MN18 had to stay on pm until RDY, shorted until RDY by MP32 and MN23 (Mode change: VOUT excursion, section 3).
