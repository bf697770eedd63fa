# ldo_bias: RDY asserted before the core current

## 1. Failure

In the first netlist, RDY rose 11 ns after EN at typical, 27 °C and VIN = 1.8 V. The core current was not yet established at that time.

## 2. Cause

RDY was a NOR of three "not ready" signals: the detector node, the start-up node su and the inverted EN. While EN was low, su was pulled to VSS and the detector node was left floating near VSS, so every input of the NOR already read "ready" when EN rose. The same polarity made RDY follow VIN during a supply ramp from 0 V, because every node starts at 0 V.

## 3. Fix

The logic now needs a positive confirmation. RDY is the buffered NAND of ok and EN, and ok is pulled up only by the detector stack current. ok is held at VSS by MN10 while su is high, and su is high whenever the core is off (MP5 pulls it to VIN, and its gate is on n1). The kick MN6 gets MN7 in series, gated by EN, so that the precharged su draws no current while EN is low. RDY now rises 0.43 µs after EN at typical, after the core current has settled.
