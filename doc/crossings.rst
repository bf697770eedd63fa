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
(2026-12-23, 06:41 UTC, leaf schematics), the second half of ``make
crossings``. Every device keeps a positive margin at every corner. The
smallest are MSK in full mode at fast_hot and MCG in full mode at
slow_cold, with about 30 mV.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - slow_cold
     - fast_hot
   * - OTA tail MT
     - 0.153 / 0.231
     - 0.118 / 0.184
     - 0.189 / 0.284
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
     - 0.230 / 0.539
     - 0.189 / 0.475
     - 0.273 / 0.610
   * - MX2A, MX2B
     - 0.219 / 0.532
     - 0.183 / 0.470
     - 0.256 / 0.600

5. Failures
-----------

The run named in section 3 (``signoff run crossings/ldo_crossings.toml
-j 3``, started on 2026-12-23 at 06:07 UTC on the leaf schematics, the
commands of ``make crossings`` at a lower core count) ends in SIGNOFF
FAIL. The cases below fail or give no figure.

- pm_full misses at three crossings: 37.8 degrees at ss, -20 C, VIN
  2.0 V with wcs passives and 20 mA, 42.3 degrees at ff, 85 C, VIN 2.0 V
  with wcs passives and 20 mA, and 43.9 degrees at ff, 85 C, VIN 1.45 V
  with bcs passives and 50 uA. The last is the 50 uA margin of design
  review R13. The 20 mA cases come from the gate-loop peak of R15 with
  the worst-case MIM capacitors, which the sign-off corners do not
  combine with those supplies. They are listed in signoff/pending as
  crossings_open.
- ramp_overshoot misses in low-power mode at ss, -20 C, VIN 2.0 V with
  44.6 % (wcs) and 11.0 % (bcs). This is the low-power loss of VOUT when
  RDY releases the soft-start during a 10 us supply ramp, seen on the
  extracted core at tt (signoff/pending, ramp_overshoot and
  crossings_open).
- At ff, 85 C, VIN 1.45 V and 2.0 V with wcs passives the startup bench
  gives no figure: its trim's first operating point failed every stepping
  and ngspice's transient operating point then stopped with "timestep too
  small". startup_full, startup_low, overshoot_full and overshoot_low
  therefore have no figure there (signoff/pending, crossings_open).
- psr_2m5 misses its stretch limit at every crossing (-10.8 to
  -16.1 dB) and psr_dc likewise (-48.8 to -55.2 dB).
- Several runs of the dc, dropout, psr, stability, startup and fb_pole
  benches reached an operating point only by the transient fallback.
  The regulating benches check the result, and the item is listed in
  signoff/pending as op_fallback.

Every other row is met at every crossing. The saturation margins are all
positive, the smallest being MSK with 27 mV and MCG with 32 mV in full
mode (both at the sign-off corners, section 4), and the OTA tail with
0.10 V at ss, -20 C, VIN 1.45 V with bcs passives. The tap tree costs no
phase at ss, -20 C and VIN 2.0 V: the TAP pole is 1.61 MHz (wcs) and
2.13 MHz (bcs) with the tree, against 2.52 and 3.48 MHz shorted, C_FF
cancels it, and the margin at 1 mA stays above 100 degrees either way.

6. Regeneration
---------------

After a change of the circuit the run is repeated. The results section
is generated from the run's table of values, and the failures section is
then rewritten by hand::

    make crossings
    tools/crossings_tables.py "make crossings, DATE" > doc/crossings_results.rst

7. Changes after the crossing run
---------------------------------

The circuit changed after the crossing run of 2026-12-23 06:07 UTC, and
the crossings were not run again. The changes are the following:
MN21 and MN22 in ldo_bias keep the output mirrors at full-mode current
until RDY (ramp_overshoot in low-power mode), R3 with its RDY bypass
MP32 and MN23 filters the output mirror gates (mode_excursion), RSH and
CSH shunt the injector's input above 2 MHz (function at slow_cold), and
the benches' starting guesses follow the supply, load and corner. A hand
run of the bias_start deck at ss -20 C and 2.0 V with the first of these
changes read 17.6 % for ramp_overshoot in low-power mode with wcs
passives, still above its limit, and below 0.001 % with bcs passives.
Every figure of sections 3 to 5 therefore belongs to the earlier
circuit.
