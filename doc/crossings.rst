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
The rejection rows set VIN to 1.6 and 2.0 V themselves, the gate-loop rows
1.45 and 2.0 V, and the dropout row 1.45 V, so at those benches the
crossing contributes its process, temperature and passives only. Two
crossings that differ only in VIN therefore give the same gate-loop
figures. The saturation margins of the dc bench are reported without a
limit, because the specification sets none.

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
   * - gate_loop
     - ldo_ota, ldo_stage2, ldo_pass
     - gate_loop_pm, gate_loop_pm_low, psr_peak, psr_peak_low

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

The gate_loop bench is that of the sign-off configuration. It breaks the
loop through C_F, the mirror, the second stage and the pass gate at C_F's
VOUT plate with the regulation loop closed (gate_loop_pm and
gate_loop_pm_low), and reads the highest supply gain from 10 Hz to
100 MHz with both loops closed (psr_peak and psr_peak_low). Design review
R22 asks for these rows on the extracted core. Here they run on the leaf
schematics like every other row, and the sign-off configuration judges
them extracted at its three corners.

3. Results
----------

.. include:: crossings_results.rst

4. Saturation margins at the sign-off corners
---------------------------------------------

The table below gives V_DS - V_DSsat in volts (magnitudes for the PMOS) of
the injector's devices, the OTA tail and the boost sinks at VIN 1.45 V and
the mode's largest load, full mode first and low-power mode second. The
figures come from ``signoff run crossings/ldo_margins.toml -j 2``
(2026-12-24, 01:27 UTC, leaf schematics, 4 minutes), the second half of
``make crossings``, on the circuit with C_X. Each agrees within 1 mV with
the run of 2026-12-23 at 16:08 UTC before C_X was added. Every device
keeps a positive margin at every corner. The smallest are MSK in full mode
at fast_hot (27 mV) and MCG in full mode at slow_cold (32 mV).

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
-j 2``, started on 2026-12-24 at 00:04 UTC on the leaf schematics, 82
minutes, the first half of ``make crossings`` at a lower core count)
runs on the circuit with C_X = 8 pF from PG to VOUT in ldo_pass,
R_Z = 24 kOhm and C_C = 47 units. It ends in SIGNOFF FAIL, because
psr_peak and psr_peak_low miss and were not yet listed in
signoff/pending, and because the rows of the three earlier misses, now
met, were still listed there. The pending list has since been brought in
line with the run, under the key ldo_crossings. The same configuration was run
again after that change (started on 2026-12-24 at 01:34 UTC, -j 2, 60
minutes), on the same circuit, and ended in SIGNOFF OPEN with psr_peak
and psr_peak_low open. The sizes changed later for mismatch in ldo_bias,
ldo_ota, ldo_stage2 and ldo_injector (doc/notes/mismatch_bias.md) have
not been run at the crossings.

The two misses of the earlier run (``signoff run
crossings/ldo_crossings.toml -j 3``, 2026-12-23, 15:34 UTC) are mended by
that compensation:

- pm_full at 20 mA with worst-case passives at VIN 2.0 V now reads
  95.7 degrees at ss, -20 C and 95.0 degrees at ff, 85 C, against 26.9 and
  32.5 degrees before. The third unity crossing near 27 MHz, which the
  gate loop caused, no longer sets the margin. The lowest pm_full is now
  49.1 degrees at ff, 85 C, VIN 1.45 V with bcs passives and 50 uA, and
  the lowest pm_low 65.2 degrees at the same crossing.
- The start-up at ff, 85 C, VIN 1.45 V with worst-case passives now
  reaches 90 % in 8.93 us (full mode) and 9.19 us (low-power mode), with
  overshoots of 0.0015 % and 0.0017 % against 9.99 % and 19.97 % before.
  There the loop had answered the error left on FB at the end of the
  precharge at full slew and charged the load in about 0.3 us. C_X feeds
  every rise of VOUT back to PG, so the slew of VOUT is set by the second
  stage's current into C_X and the soft-start ramp holds. ldo_softstart
  itself is unchanged.

The cases below fail in the new run:

- psr_peak misses at 24 of 36 points, every one at 1 mA or 20 mA, with
  +2.41 to +5.19 dB. The highest is at ff, 85 C with wcs passives,
  VIN 2.0 V and 20 mA. psr_peak_low misses at 12 of 24 points, every one
  at 2 mA, with +0.72 to +1.30 dB, the highest at ss, -20 C with wcs
  passives and VIN 2.0 V. This is the supply-gain peak that the sign-off
  rows of the same names also miss. Above the regulation crossover the
  pass gate is held by its capacitances, and C_C returns to node a rather
  than to VIN, so PG does not follow VIN exactly (Regulation loop,
  section 6.1). It is not mended.
- psr_2m5 misses its stretch limit at all 12 points (-12.99 to
  -19.23 dB), against 9 of 12 in the earlier run, and psr_dc at 7 of 12
  (-54.84 to -70.99 dB), as before.
- All four fb_pole runs (ss, -20 C, VIN 2.0 V, both passives, tap tree in
  place and shorted) reached an operating point only by ngspice's
  transient fallback. Their figures are in the tables, but they were taken
  from an operating point that may not be settled. The dc bench at ff,
  85 C, VIN 1.45 V with bcs passives no longer needs the fallback.

Every other row is met at every crossing. gate_loop_pm is lowest at
48.6 degrees (ff, 85 C, bcs passives, VIN 2.0 V, 1 mA) and
gate_loop_pm_low at 50.0 degrees (ss, -20 C, bcs passives, VIN 1.45 V,
50 uA). psr_100k is at most -37.9 dB (ss, -20 C, wcs passives, VIN
1.6 V), 1.2 dB above the earlier run's -39.1 dB at the same point. The
highest start-up overshoot is 0.88 % and the slowest start-up 15.3 us,
both in low-power mode at ss, -20 C. ramp_overshoot is at most 0.045 %
and dropout_error at most 0.19 %. The saturation margins are all
positive, the smallest being MSK with 27 mV in full mode at ff, 85 C,
VIN 1.45 V with bcs passives, MCG with 32 mV in full mode at ss, -20 C,
VIN 2.0 V with wcs passives, and the OTA's degeneration node MX1A with
78 mV at ss, -20 C, VIN 1.45 V with bcs passives. The tap tree costs no
margin at ss, -20 C and VIN 2.0 V. The TAP pole is 1.60 MHz (wcs) and
2.13 MHz (bcs) with the tree, against 2.48 and 3.48 MHz shorted, and the
margin at 1 mA stays above 88 degrees either way.

6. Regeneration
---------------

After a change of the circuit the run is repeated. The results section
is generated from the run's table of values, and the failures section is
then rewritten from the run::

    make crossings
    tools/crossings_tables.py "make crossings, DATE" > doc/crossings_results.rst
