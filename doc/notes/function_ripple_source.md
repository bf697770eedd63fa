# function: square steps in place of the ripple triangle

## 1. Failure

The function run at tt showed 100 mV peak to peak on VOUT at 20 mA for a 50 mVpp ripple.

## 2. Cause

The ripple source was a pulse with zero width. ngspice took the zero as unset, and the source made 50 mV steps within a few ns instead of a 2.5 MHz triangle.

## 3. Fix

The pulse width is 1 ps. VOUT then stays within 1.199 to 1.206 V at 20 mA.
