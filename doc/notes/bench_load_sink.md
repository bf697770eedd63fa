# Benches: current-source load drives VOUT negative

## 1. Failure

With an ideal current source as the load, the operating point with EN low put VOUT at -19.9 V.

## 2. Cause

With the regulator off nothing can supply the sink, so the sink pulls VOUT as far as the solver lets it.

## 3. Fix

Every bench loads VOUT with a behavioural sink whose current fades out below about 50 mV, as a transistor sink would.
