# bias_start: low-power overshoot during a fast VIN ramp, extracted core

## 1. Failure

With EN tied high and VIN ramped from 0 to 1.8 V in 10 us, VOUT peaks at 1.65 V (38 % over its final 1.197 V) in low-power mode at tt when the core is simulated from its extracted layout (`signoff sim signoff/ldo.toml bias_start --corner tt --samples 0`, 2026-12-23). The same bench on the leaf schematics gives 0.002 %, and full mode gives 0.003 % on the extracted core.

## 2. Cause

RDY rises at 7.9 us with VIN at 1.42 V, which releases the PG hold and the soft-start. FB then falls with the soft-start capacitor's discharge (0.99 V at 7.9 us, 0.72 V at 8.9 us), so the OTA drives node a towards VIN and the second stage must pull PG down from VIN to the pass device's threshold. In low-power mode the second-stage sink carries about 22 uA against the pass gate's 12 pF, which is also pulled up with the rising VIN, so PG stays at VIN for about 0.8 us. By then FB is 280 mV below REF, and when PG finally falls the pass device turns on with a large overdrive and VOUT rises to 1.65 V within 0.2 us. On the schematic the same sequence starts PG falling right after RDY, so the loop catches VOUT; the extracted core's wiring capacitance delays it enough to lose it.

## 3. Status

Not fixed. The row ramp_overshoot stays open for low-power mode. A fix must keep the loop in control from RDY on during a supply ramp, for example by releasing the soft-start only once PG has come down from VIN, or by slowing the soft-start in low-power mode (the function row at slow_cold needed the faster tail, see the function note).
