.. ---------------------------------------------------------------
.. crossings.rst  shortest benches at the range crossings
.. ---------------------------------------------------------------

Range crossings
===============

1. Corners
----------

The sign-off corners pair slow transistors with the lowest supply, cold
and worst-case passives (slow_cold), and fast transistors with the highest
supply, heat and best-case passives (fast_hot). The specification's ranges
allow six more combinations of the same ends, listed in the table below.
Each block's shortest bench is run once at each of them, outside CI, from
crossings/ldo_crossings.toml, with every leaf simulated from its schematic
and the estimated wire loads. crossings/ldo_margins.toml runs the dc bench
on the same schematics at the three sign-off corners, for the device
saturation margins that the extracted core cannot report. The passives column sets the rppd and rhigh
resistors, the MIM capacitors and the HBT together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - VIN (V)
     - Passives
   * - slow_cold_1v45_bcs
     - ss
     - -20
     - 1.45
     - bcs
   * - slow_cold_2v0_wcs
     - ss
     - -20
     - 2.0
     - wcs
   * - slow_cold_2v0_bcs
     - ss
     - -20
     - 2.0
     - bcs
   * - fast_hot_1v45_bcs
     - ff
     - 85
     - 1.45
     - bcs
   * - fast_hot_1v45_wcs
     - ff
     - 85
     - 1.45
     - wcs
   * - fast_hot_2v0_wcs
     - ff
     - 85
     - 2.0
     - wcs

2. Benches and rows
-------------------

The benches and the blocks they stand for are given below. Their rows
restate the specification's limits and the design-review rows of the
sign-off configuration under the same names, without the mismatch rows.
The rejection rows set VIN to 1.6 and 2.0 V themselves and the dropout row
sets 1.45 V, so at those benches the crossing contributes its process,
temperature and passives only. The saturation margins of the dc bench are
reported without a limit, because the specification sets none.

.. list-table::
   :header-rows: 1

   * - Bench
     - Block
     - Rows
   * - bias_start
     - ldo_bias
     - bias_startup, ramp_overshoot
   * - startup
     - ldo_softstart
     - startup_full, startup_low, overshoot_full, overshoot_low
   * - stability
     - ldo_ota, ldo_stage2
     - pm_full, pm_low, ring_full, ring_low
   * - psr
     - ldo_injector, ldo_cbank
     - psr_100k, psr_2m5 and psr_dc (stretch)
   * - dropout
     - ldo_pass
     - dropout_error
   * - dc
     - ldo_divider
     - vout_trimmed_min, vout_trimmed_max, saturation margins (reported)
   * - fb_pole
     - ldo_divider
     - pm_full_tap_tree, pm_full_tap_bypassed, fb_pole_tap_tree,
       fb_pole_tap_bypassed

The fb_pole bench covers the tap tree at ss, -20 C and VIN 2.0 V, where its
PMOS switches are weakest, in full mode at 1 mA. The loop is broken at TAP
as in the stability bench. Because C_FF cancels the TAP pole in the
transfer from VOUT to FB, the pole is taken from the impedance of TAP to
ground with VOUT held, C_FF included (fb_pole_hz). The bench also prints
the transfer's gain range from 10 Hz to 1 GHz and its phase at the loop
crossover. The bypassed case shorts the selected string tap to TAP with
1 mOhm, which is a bench element for this diagnostic only and never part of
the regulator. Its margin row is a stretch row and its pole rows are
reported only.

3. Results
----------

.. include:: crossings_results.rst

4. Saturation margins at the sign-off corners
---------------------------------------------

The table below gives V_DS - V_DSsat in volts (magnitudes for the PMOS)
of the injector's devices, the OTA tail and the boost sinks at VIN 1.45 V
and the mode's largest load, full mode first and low-power mode second.
The figures come from ``signoff run crossings/ldo_margins.toml -j 3``
(2026-12-23, 16:08 UTC, leaf schematics), the second half of ``make
crossings``. Every device keeps a positive margin at every corner. The
smallest are MSK in full mode at fast_hot (27 mV) and MCG in full mode
at slow_cold (32 mV).

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow_cold
     - fast_hot
   * - OTA tail MT
     - 0.152 / 0.230
     - 0.117 / 0.183
     - 0.187 / 0.284
   * - MB1
     - 0.577 / 0.490
     - 0.664 / 0.585
     - 0.471 / 0.376
   * - MB2
     - 0.649 / 0.650
     - 0.738 / 0.738
     - 0.542 / 0.542
   * - MCG
     - 0.107 / 0.197
     - 0.032 / 0.108
     - 0.204 / 0.314
   * - MSK
     - 0.082 / 0.285
     - 0.117 / 0.316
     - 0.027 / 0.232
   * - MNO1 to MNO4
     - 0.239 / 0.541
     - 0.198 / 0.477
     - 0.283 / 0.611
   * - MPX
     - 0.638 / 0.569
     - 0.735 / 0.678
     - 0.526 / 0.442
   * - MPO
     - 0.722 / 0.622
     - 0.800 / 0.720
     - 0.636 / 0.511
   * - MX1A, MX1B
     - 0.112 / 0.474
     - 0.090 / 0.420
     - 0.127 / 0.530
   * - MX2A, MX2B
     - 0.182 / 0.515
     - 0.151 / 0.455
     - 0.211 / 0.579

5. Failures
-----------

The run named in section 3 (``signoff run crossings/ldo_crossings.toml
-j 3``, started on 2026-12-23 at 15:34 UTC on the leaf schematics, the
commands of ``make crossings`` at a lower core count, on the circuit with
the EN clamps, the doubled mirror boost and the 4 MOhm mode-change
filter) ends in SIGNOFF FAIL. The cases below fail. Each is listed in
signoff/pending under the key ldo_crossings, so that a repeat of the run
ends in SIGNOFF OPEN while they stay unmended.

- pm_full misses at 20 mA with worst-case passives at VIN 2.0 V:
  26.9 degrees at ss, -20 C and 32.5 degrees at ff, 85 C (48.7 degrees at
  ss, -20 C, 5 mA). This is the gate-loop peak of design review R15 with
  the worst-case MIM capacitors, which the sign-off corners do not combine
  with that supply. The doubled mirror boost that met pm_full at the
  sign-off corners lowered these two figures from 37.8 and 42.3 degrees in
  the earlier crossing run.
- overshoot_full (9.99 %) and overshoot_low (19.97 %) miss at ff, 85 C,
  VIN 1.45 V with worst-case passives, where the start-up ends within
  0.91 us. The soft-start does not hold VOUT there. The case was not
  traced; the earlier crossing run gave no start-up figure at that point.
- psr_2m5 misses its stretch limit at 9 of 12 points (-15.0 to
  -21.3 dB) and psr_dc at 7 of 12 (-54.8 to -71.0 dB).
- Three run logs reached an operating point only by ngspice's transient
  fallback: the dc bench at ff, 85 C, VIN 1.45 V with bcs passives (margin
  readout) and both fb_pole runs at ss, -20 C, VIN 2.0 V with bcs
  passives. Their figures are in the tables, but they were taken from an
  operating point that may not be settled.

Every other row is met at every crossing, ramp_overshoot included (at
most 0.044 % against 44.6 % in the earlier run, since MN21 and MN22 keep
the output mirrors at full current until RDY). The saturation margins are all positive, the
smallest being MSK with 27 mV in full mode at fast_hot (section 4) and the
OTA's degeneration node MX1A with 78 mV at ss, -20 C, VIN 1.45 V with bcs
passives. The tap tree costs no phase at ss, -20 C and VIN 2.0 V: the TAP
pole is 1.60 MHz (wcs) and 2.13 MHz (bcs) with the tree, against 2.48 and
3.48 MHz shorted, and the margin at 1 mA stays above 97 degrees either
way.

6. Regeneration
---------------

After a change of the circuit the run is repeated. The results section
is generated from the run's table of values, and the failures section is
then rewritten from the run::

    make crossings
    tools/crossings_tables.py "make crossings, DATE" > doc/crossings_results.rst
