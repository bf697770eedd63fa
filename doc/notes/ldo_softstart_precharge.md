# ldo_softstart: precharge error

## 1. Failure

In the first version R_SS stayed across C_SS at all times, and the FB precharge switch had a 2 um PMOS with its well on VIN. At tt 27 C and VIN 1.8 V, C_SS was precharged to 0.978 V instead of 1.000 V. At release FB therefore started 22 mV below REF and the error decayed with the soft-start time constant.

## 2. Cause

During precharge R_SS carries 0.5 uA from REF to the grounded TAP. This current drops about 5 mV in the 10 kOhm source of REF, about 16 mV in the precharge switch (about 32 kOhm, because the PMOS body sits 0.8 V above its source) and about 1.5 mV in the TAP clamp.

## 3. Fix

R_SS is opened at its TAP end by a transmission gate while RDY is low, so no current flows during precharge. The FB switch PMOS is 4 um wide with its well on REF, which removes the body effect and keeps its FB junction at zero bias. C_SS is now precharged to 1.000 V at tt, at ss -20 C with VIN 1.45 V and at ff 85 C with VIN 2.0 V.

The release gate PMOS was first drawn with its well on TAP. That well is forward biased while TAP is held at VSS and the R_SS end floats at 1.0 V, which cost 2 mV of precharge. Its well is now on the R_SS side.

## 4. Remaining effect

At release the parasitic charge of the rhigh segments near the switched end is dumped onto TAP. FB then rises about 17 mV above REF for about 0.2 us before it settles back within a few millivolts. The spike is shorter than the response time of the outer loop (crossover 0.5 to 0.8 MHz), so VOUT should move little, but this has not yet been run in the closed loop.
