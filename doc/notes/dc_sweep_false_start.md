# dc: false solutions at the start of a sweep

## 1. Failure

With the trimmed codes the dc bench reported a lowest VOUT of 1.077 V at tt in full mode and 0.907 V at slow_cold, and 0.72 to 1.09 V in several mismatch samples. The same points reached by a sweep step from a neighbouring point gave 1.19 to 1.20 V.

## 2. Cause

Each such value was the first point of a DC sweep, or a direct operating point at VIN 1.45 V and full load. ngspice solves that point from a cold start. There gmin and source stepping failed and the transient fallback ended off equilibrium, 0.1 to 0.3 V low. Points reached by a sweep step converged to the right solution.

## 3. Fix

The headroom point at VIN 1.45 V and full load is reached by sweeping the supply down from 1.8 V. The line and load sweeps walk round the edge of the range, each starting where the last ended, and the first point of each sweep is dropped because it repeats the last point of the sweep before.
