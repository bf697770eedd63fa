# dropout: false error from a transient operating point

## 1. Failure

The first version of the dropout bench ran a direct operating point at VIN 1.45 V, 20 mA, full mode and trimmed codes. At tt 27 C it reported VOUT 1.0817 V against a trimmed value of 1.2025 V, an error of 10.05 % (limit 1.5 %). The log showed that dynamic gmin, true gmin and source stepping all failed and that ngspice finished with a transient operating point.

## 2. Cause

The transient operating point leaves C_SS charged off its equilibrium, so the loop settles at a wrong reference and VOUT is low. The regulator itself is not in dropout at this point. The table below compares the two ways of reaching the same operating point (tt 27 C, trimmed codes C_B 3 and output 9).

| Method | VOUT (V) | V_SD of the pass device (V) | Error (%) |
|---|---|---|---|
| direct operating point | 1.0817 | 0.348 | 10.05 |
| supply sweep from 1.8 V | 1.2047 | 0.225 | 0.19 |

## 3. Fix

The bench now reaches the low-supply point by a DC sweep of the supply from 1.8 V at 20 mA and the corner's temperature, so every point starts from the previous solution. The control pins follow the swept supply. The same fallback was seen in the trim procedure itself, for example at output codes 6 and 7 (1.0772 V and 1.0817 V instead of about 1.188 V) and at C_B code 3, where it decides the chosen C_B code. That remains open in the circuit and the trim.
