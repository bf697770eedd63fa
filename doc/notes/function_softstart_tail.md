# function: soft-start tail in the 50 uA window at slow_cold

## 1. Failure

After the injector fix the function bench at slow_cold read 28.2 mV against 20 mV (`signoff sim signoff/ldo.toml function --corner slow_cold --samples 0`, 2026-12-23). The ripple in the 20 mA window was only 11 mVpp. The error came from the 50 uA window (25 to 30 us), where VOUT was still rising from 1.172 to 1.190 V.

## 2. Cause

VOUT follows 1.2 V (1 - exp(-t/tau)) after RDY, with tau = R_SS C_SS. With 2 MOhm of rhigh and 2 pF, tau is about 4 us at tt and longer with the worst-case resistor and capacitor, so the tail has not reached 10 mV of its end 24 us after EN.

## 3. Fix

The eight R_SS segments were shortened from 77 to 58 um (1.5 MOhm, tau about 3 us). The same commands then give 17.1 mV for function at slow_cold, 11.5 us for startup_full and startup_low, and 0.013 and 0.012 % overshoot at slow_cold.

## 4. Extracted core

On the extracted core the row fails again at slow_cold, now from 2.5 MHz ripple (the note psr: 2.5 MHz rejection lost on the extracted core). After the common gate's bias node was decoupled, the full-mode windows hold 12 to 17 mVpp, but the low-power window at 1 mA reads 1.185 to 1.226 V, about 40 mVpp, and the figure is 25.8 mV (`signoff sim signoff/ldo.toml function --corner slow_cold --samples 0`, 2026-12-23). In low-power mode the injector's common gate runs at a quarter of its current, so its input conductance at CGS is too small to pass s C_B VIN at 2.5 MHz, and the low-power loop has less gain there. Keeping the injector at full current in low-power mode costs about 4.5 uA, which the iq_low row (41.5 uA against 45 uA) cannot carry. The row stays open.
