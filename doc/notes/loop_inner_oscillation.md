# Loop: inner loop through C_F oscillates

## 1. Failure

The first loop had a 1 uA mirror in the OTA, C_C = C_F = 3 pF and R_Z = 20 kOhm. With ideal bias currents at tt, 27 C and VIN 1.8 V, a 10 % load step made VOUT oscillate at 1 mA and 5 mA with 0.11 to 0.16 V peak to peak, and the oscillation grew from a still start at 20 mA. The loop gain read at the feedback tap gave margins of 95 to 121 degrees at the same points.

## 2. Cause

The loop VOUT, C_F, d, mirror, a, PG, VOUT stays closed when the regulation loop is broken at the tap. The pole of node d (the mirror diode's g_m over C_F, about 1.3 MHz at 1 uA and 3 pF) sits inside it, and its gain at heavy load is about (C_F / C_C) g_m,pass / g_ds,pass. The circuit seen from the tap is then unstable on its own, and the tap margin is meaningless.

## 3. Fix

Two NMOS sinks of 5 uA on d and on a raise the mirror to 6 uA a side. C_C, C_F and R_Z were chosen from a scan of small-step transients at eight load points, keeping only sets whose ringing died out. The rows ring_full and ring_low keep that check at every corner.
