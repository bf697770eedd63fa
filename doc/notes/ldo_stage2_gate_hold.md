# ldo_stage2: gate hold too weak at enable

## 1. Failure

At tt, 27 C and VIN 1.8 V, VOUT rose to 1.795 V within 80 ns of EN, before RDY.

## 2. Cause

The PG pull-up was a 2u/0.4u PMOS. As soon as the bias ran, the 90 uA second-stage sink pulled PG down through it and turned the pass device on.

## 3. Fix

The pull-up is 20u/0.4u with two fingers, stronger than the sink.
