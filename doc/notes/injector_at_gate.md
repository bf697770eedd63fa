# Injector: current at the pass gate cancels nothing

## 1. Failure

With the injector's output on PG, an ideal capacitor of 0 to 8 pF from VIN to PG standing in for N C_B moved the 100 kHz rejection at tt, 20 mA and VIN 1.8 V by less than 0.1 dB (-24.0 dB throughout).

## 2. Cause

PG already follows VIN (|v(PG)/v(VIN)| = 1.01 at 100 kHz), because node a rides on VIN through the OTA's PMOS load and the second stage holds PG to it. PG is a low-impedance node in the closed loop. The error that remains is the current that C_F draws from the mirror diode node, which lands on node a.

## 3. Fix

The injector sources N (I_B - s C_B VIN) into node a from the PMOS side of its mirror, and an NMOS sink returns the DC part. With the bank centred on C_F / N the best code at typical is interior and about 12 dB better than the bank held quiet.
