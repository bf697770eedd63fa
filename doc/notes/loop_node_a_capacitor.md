# Loop: capacitor at node a makes the loop oscillate

## 1. Failure

A 2 pF capacitor from node a to VSS, equal to C_F, raised the 100 kHz rejection at tt, 20 mA and VIN 1.8 V from -24 dB to -42 dB. With it the whole regulator oscillated after a 10 % load step at 50 uA, 1 mA and 20 mA (0.05 to 1.6 V peak to peak), while the loop gain at the tap still read 90 degrees or more.

## 2. Cause

The capacitor adds a pole at the high-impedance node a inside the inner loop through C_F.

## 3. Fix

The capacitor was removed. The same cancelling current, s C_F VIN out of node a, now comes from the injector's PMOS mirror, whose output adds no capacitance of that size to node a, and it is trimmed by the C_B bank.
