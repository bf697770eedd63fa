# function: trim of a disabled regulator

## 1. Failure

The first function run at tt chose output code 15 and C_B code 2, and VOUT settled 20 to 50 mV high.

## 2. Cause

The trim's operating points and AC runs are taken at t = 0 of every source, and the EN source was low at t = 0, so the trim swept a switched-off regulator.

## 3. Fix

EN, MODE and the load control hold their trim values at t = 0 while trimming is set. The trim then chose codes 4 and 9.
