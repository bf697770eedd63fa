# Loop: gate-loop resonance near 25 MHz at 20 mA

## 1. Failure

With C_C = 6 pF and R_Z = 20 kOhm, the loop gain at the tap at tt, 20 mA rose again to +4 dB near 25 MHz, where its phase was below -180 degrees. The function run showed a ripple of a few mV near that frequency at 20 mA.

## 2. Cause

The loop through the second stage, PG and the pass device resonates there. A larger R_Z lifts the 50 uA margin and raises this peak.

## 3. Fix

C_C = 3 pF and R_Z = 13 kOhm. The peak is then -4.9 dB at 20 mA and the margin at 50 uA is 50 degrees, both at tt.
