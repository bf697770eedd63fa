.. ---------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ---------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work by reviewers who had no part in
it. Their findings are listed below with the fix taken and the test or run
that covers each. A second set of cases (S1 to S3) was raised later against
the same plan. "CI" means the case is a row or a printed figure of
``signoff run`` at every corner. "Typical" means it has been run at the
typical corner only so far, and "open" that no run covers it yet. The
fixes and figures in this first table are those of the first cut (its
sign-off run of 2026-12-22). Section 2 gives what changed after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - C_C with R_Z across the second stage cannot hold 45 degrees at
       50 uA and at 20 mA, because the pass transconductance spans about
       80 times.
     - blocker
     - C_F from VOUT into the OTA mirror's diode node closes an outer
       Miller loop. The mirror carries an extra 5 uA a side so that the
       diode-node pole stays above that loop (see S2).
     - stability bench, rows pm_full and pm_low (CI); loop note
   * - R2
     - A soft-start that ramps REF passes through the pair's cut-off band
       and VOUT overshoots towards VIN.
     - blocker
     - Feedback-side soft-start: C_SS in series from the tap to FB, with
       R_SS across it, precharged to REF until RDY. PG is held at VIN
       until RDY.
     - startup bench, rows startup_* and overshoot_* (CI), with the
       re-enable and REF-step prints
   * - R3
     - C_B injected at the pass gate has nothing to cancel, because the
       gate already follows the rail through node a.
     - major
     - Confirmed by a sweep of an ideal capacitor from VIN to PG of 0 to
       8 pF, which moved the 100 kHz rejection by less than 0.1 dB. The
       injector now takes its output from the PMOS side of its mirror into
       node a, where the C_F error current lands (S1). The bank is centred
       on C_F over N.
     - psr bench prints all eight codes and the quiet bank (CI). At
       typical the trim chose code 3, which gives -31.5 dB against
       -20.8 dB quiet at VIN 1.6 V and -35.6 dB against -24.1 dB at
       2.0 V.
   * - R4
     - The pass device's g_ds limits rejection at VIN 1.6 V and 20 mA.
     - major
     - Pass device of 6 mm at L = 0.45 um, saturated with 0.16 V of margin
       at VIN 1.6 V and 20 mA (typical).
     - psr bench at VIN 1.6 and 2.0 V with the pass operating point (CI)
   * - R5
     - At slow and cold the function row's ripple passes through the
       triode pass device.
     - major
     - Pass width as R4.
     - function bench at slow_cold (CI); the 2.5 MHz AC run at VIN 1.425
       V is open
   * - R6
     - The input tail has 0.05 to 0.13 V at ss -20 C.
     - major
     - Input pair in weak inversion (W/L 20/1 at 1 uA), tail 4/2 at 2 uA.
     - dc bench prints the tail node (CI); its V_DS - V_DSsat comes from
       the leaf schematics at the sign-off corners and crossings
       (make crossings)
   * - R7
     - The tap tree's PMOS halves are weakest at ss -20 C and VIN 2.0 V,
       so the feedback-node pole falls to a few MHz.
     - minor
     - Tree PMOS wells tied to their tap-side terminal, and a 1.25 pF
       feed-forward capacitor from VOUT to the tap. The pole is then above
       1 GHz at every corner tried.
     - divider trial runs at tt, slow_cold, fast_hot and ss -20 C 2.0 V
       (run once, outside CI); the fb_pole bench of the crossing runs at
       ss -20 C, 2.0 V (doc/crossings.rst)
   * - R8
     - The undershoot estimate leaves out the pass gate's swing.
     - major
     - Undershoot is measured, not budgeted.
     - load_step bench prints the undershoot and the gate swing (CI)
   * - S1
     - Node d rides on VIN, so C_F draws s C_F VIN through the mirror into
       node a and limits rejection to about -16 dB at 100 kHz.
     - major
     - Confirmed: -24 dB at 1.8 V with no correction. A 2 pF capacitor
       from node a to VSS restored -42 dB but made the loop oscillate at
       every load, so the correction is the injector's current into node
       a, trimmed by the C_B bank.
     - psr bench (CI)
   * - S2
     - The inner loop through C_F can oscillate while the phase-margin
       rows pass.
     - major
     - Confirmed: with a 1 uA mirror, C_C = C_F = 3 pF and R_Z = 20 kOhm
       the regulator oscillated at 1 mA and 5 mA while the margin at the
       tap read above 45 degrees. Fixed by the mirror boost,
       C_F = 2 pF and R_Z = 13 kOhm with C_C = 3 pF, chosen from a scan of small-step
       transients at eight load points.
     - rows ring_full and ring_low of the stability bench (CI)
   * - S3
     - With EN tied to VIN, power-up bypasses the soft-start and VOUT
       follows VIN.
     - major
     - RDY rises only once the bias core runs and VIN is above about
       1.33 V. C_SS stays precharged and PG held at VIN until RDY.
     - row ramp_overshoot of the bias_start bench, both modes (CI)

2. Findings on the first cut
----------------------------

The first cut was reviewed again from its netlists, its sign-off logs and
waveforms, and a few transient runs outside the benches. The findings are
listed below in the same form. "Crossings" means the run of the shortest
benches at the crossings of the specification's ranges, made outside CI
by ``make crossings`` and recorded in doc/crossings.rst. The figures
marked CI in this table are those of the clean-clone CI run of
2026-12-23 16:08 UTC. doc/results.md has since been written from a later
run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R9
     - The operating point at slow_cold fell back to ngspice's transient
       operating point, so several figures were taken off equilibrium, and
       failed stepping flooded the logs.
     - blocker
     - The injector fix of R10 removed the main cause. Every bench seeds
       the divider string (generated include) and the core's nets, with
       the pass gate's guess following the bench's supply, load and
       corner, and the dc bench solves each point of its edges from a
       reset at that point (doc/notes, transient fallback). The guesses
       were later fitted over 160 operating points and cover the bias
       core's inner nets, and EN clamps the disabled core's
       leakage-held nets (doc/notes, disabled core). The regulating
       benches quit unless VOUT is within 0.1 V of 1.2 V and FB within
       1 mV of the tap (bench/op_check.inc), and tools/op_fallback.sh in
       make test fails on any run log with the fallback.
     - every bench at every corner (CI); no run log of the
       clean-clone CI run of 2026-12-23 16:08 UTC has the fallback
   * - R10
     - The injector's two-diode bias stack does not fit in 1.45 V at
       ss -20 C.
     - blocker
     - One replica diode on 400 kOhm of rhigh from its own 1 uA leg, so
       CGS sits about 0.4 V up at every corner, with wider sink units
       (doc/notes, injector headroom).
     - dc bench with margins = 1 prints V_DS - V_DSsat of every injector
       device on the leaf schematics at the sign-off corners (make
       crossings);
       crossings at ss -20 C, 1.45 V
   * - R11
     - Rejection at 2.5 MHz is -2 to -4 dB at slow_cold.
     - blocker
     - Caused mostly by the starved injector of R10. On the extracted
       core the common gate's bias node also had to be decoupled (1 pF).
       psr_2m5 then reads -12.3 to -16.1 dB, still short of its stretch
       row, and function stays open at slow_cold in low-power mode.
     - psr bench prints 2.5 MHz and PG over VIN at every code (CI);
       function at slow_cold (CI)
   * - R12
     - The cancellation null moves with VIN, so a code trimmed at 1.8 V
       does not hold at 1.6 V.
     - blocker
     - The in-phase path was the starved common gate. The best codes at
       1.6, 1.8 and 2.0 V now agree within one code.
     - psr bench C_B sweep at every corner and sample (CI)
   * - R13
     - The 50 uA margin falls to 39 deg at fast_hot.
     - blocker
     - C_F 3 pF with a 3 uA tail raises the C_F pole (43.3 deg on the
       schematic, 41.7 deg extracted), and the doubled mirror boost of
       R14 raises the node-d pole. The row is met at every corner on the
       extracted core (45.1 deg at fast_hot). At the crossings with
       worst-case MIM capacitors and VIN 2.0 V, 20 mA read 26.9 to
       32.5 deg, and reads 95.0 to 95.7 deg since the R22 change
       (crossing run of 2026-12-24 00:04 UTC).
     - pm_full (CI); crossings
   * - R14
     - Undershoot is set by the weak-inversion droop at light load.
     - major
     - The same change as R13, then the mirror boost doubled (4 uA
       units) with R_Z 12.5 kOhm, because the mode-change filter and the
       injector shunt had moved it to 200.6 mV. The row is met at every
       corner on the extracted core (180.1 mV at fast_hot); the 2.5 MHz
       rejection lost its null (psr_2m5, stretch).
     - undershoot (CI)
   * - R15
     - The gate-loop peak near 25 MHz has no row.
     - major
     - Rows gate_peak_full and gate_peak_low. MIM bottom plates are on
       VIN, VOUT, PG and VIN_CB in schematic and layout. The R13 change
       raised the peak, and the row stays open with three attempts.
     - gate_peak_full, gate_peak_low on the extracted core (CI)
   * - R16
     - A MODE change from low power to full drops RDY and restarts the
       regulator.
     - blocker
     - MODE now steers a current onto a second mirror diode that feeds
       the output legs only. The beta-multiplier core and the ready
       detector never see a MODE edge. RDY holds at every corner. R3
       then slows the output mirror gates to a common pace, and MP32
       and MN23 short it until RDY so that the start-up ramp is not
       slowed. The excursion fell from 21 to 25 mV to 6.8 to 9.3 mV
       extracted (mode_change bench, signoff sim runs of 2026-12-23,
       09:41 UTC). With the doubled mirror boost R3 was lengthened to
       4 MOhm, and the excursion reads 10.8 to 16.4 mV.
     - mode_change bench, rows mode_excursion and mode_rdy (CI)
   * - R17
     - A 20 mA to 1 mA load release overshoots by about 110 mV with no
       row.
     - major
     - Row release_overshoot on a 20 to 0.1 mA release.
     - load_step bench (CI)
   * - R18
     - Offset from the boost and injector sinks, and a MODE-dependent
       offset.
     - major
     - Sinks at a and d degenerated by about 0.16 V of rhigh in matched
       units. The common-gate bias no longer scales with MODE, which had
       moved VOUT by 26 mV in low power. Every mismatch sample but one
       meets both modes; sample 1 in full mode stays open on an operating
       point that fell to the disabled state.
     - vout_trimmed_*_mismatch in both modes (CI)
   * - R19
     - The bias start-up row counts from the end of a 10 us ramp and
       shows nothing.
     - minor
     - Row bias_startup_slow_ramp on a 1 ms ramp, counted from
       VIN = 1.45 V.
     - bias_start bench (CI)
   * - R20
     - The leaf schematics were written by a generator.
     - minor
     - The .sch files are the sources and the generator is removed.
     - make netlist (CI)
   * - R21
     - The loop gain at low frequency is near 40 dB.
     - minor
     - The degenerated sinks raise the resistance at node a. psr_dc
       moved from -39 to -48.7 dB at the worst point and stays short of
       its stretch row.
     - psr_dc (CI, stretch)

3. Findings on the corner-complete circuit
------------------------------------------

The third design review found the faults below on the circuit that met
every row but three at the sign-off corners, each by a run: the gate
loop broken at C_F's plate, the pm rows at both ends of VIN, the ground
current over the mismatch samples and a fresh clone of the repository.
They are listed in the same form. The failing gate-loop figures are
those of ``signoff sim signoff/ldo.toml gate_loop`` on the extracted core
(2026-12-23), the figures after each fix those named in its row, and
doc/loop_note.rst, section 6, gives the comparison of compensations
behind R22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R22
     - The gate loop through C_F has 7.8 degrees of margin at 27 MHz
       (tt, VIN 2.0 V, 20 mA), and \|VOUT/VIN\| peaks at +20.1 dB there.
     - blocker
     - C_X (8 pF) across the pass device closes a local loop that holds
       the gate loop below the PG pole; R_Z grows to 24 kOhm and C_C to
       47 units. The gate loop reads at least 49.9 degrees at tt, 52.2
       at slow_cold and 48.7 at fast_hot, over every load, both modes and
       both ends of VIN (clean-clone CI run of 2026-12-24 03:12 UTC,
       extracted core).
       The supply-gain peak stays near +5 dB, because C_C returns PG to
       node a (doc/notes/loop_gate_loop.md); psr_peak stays open. In low
       power the peak moved down to 4.6 MHz, next to the buck's 2.5 MHz
       (F1).
     - gate_loop bench, rows gate_loop_pm, gate_loop_pm_low, psr_peak and
       psr_peak_low (CI); gate_peak rows (CI)
   * - R23
     - The pm rows ran at each corner's own VIN only; at ss -20 C,
       VIN 2.0 V, 20 mA the margin was 29.6 degrees.
     - blocker
     - The locked rows run at VIN 1.45 and 2.0 V at every corner, and the
       R22 change removes the third crossing. pm_full reads at least 66.8
       degrees at slow_cold, 58.2 at tt and 47.3 at fast_hot (50 uA,
       2.0 V) in the same CI run.
     - stability bench, pm_full and pm_low (CI)
   * - R24
     - Low-power ground current above 45 uA in 3 of 10 mismatch samples.
     - major
     - Open. The second-stage diode MSD with M6 has four times the gate
       area. A beta-multiplier pair at 8/4 met the row but cost 3 dB of
       rejection at 100 kHz, slow and cold, and longer mode copies met it
       but slowed the low-power start-up beyond 20 us, so neither was
       kept. The design kept reads 48.0 uA in the worst of 10 samples
       (``signoff sim signoff/ldo.toml iq --corner tt --samples 10 -j 3``,
       2026-12-24 03:06 UTC, doc/notes/mismatch_bias.md).
     - iq bench, rows iq_full_mismatch and iq_low_mismatch (CI, 10
       samples at tt)
   * - R25
     - The output moves between the modes by sigma 6 mV after a
       full-mode trim.
     - major
     - Open. Undegenerated boost sinks in weak inversion (32/4), a larger
       OTA mirror (15/2.5) and a larger injector at L = 4 um took the row
       to 2.22 mV, but let the 2.5 MHz ripple through (function 25.6 mV
       at tt and 20.1 mV at slow_cold against 20 mV), so the OTA and the
       injector keep their sizes. Units switched at one current density
       were not kept, because the subset on in low power keeps most of
       one unit's spread (doc/notes/mismatch_mode_offset.md). The row
       reads 5.81 mV in the same run as R24, against 4.24 mV before.
     - iq bench, row mode_offset_sigma (CI, 10 samples at tt)
   * - R26
     - ``make function`` failed on a fresh clone, because the simulating
       targets did not depend on the layout they simulate.
     - major
     - ``make function`` draws the core first, and .ci/run runs it on its
       clean checkout before the test command.
     - .ci/run (CI)
   * - R27
     - Committed documents and figures named absolute paths of one
       machine's runs.
     - minor
     - Runs are named by date and command; a unit test fails on an
       absolute path in the committed documents.
     - tests/doc_paths.py in ``make unit-test`` (CI)
   * - R28
     - The README no longer opened with its table of results.
     - minor
     - The README opens with the IP, its block diagram and a table of the
       main rows, written by the generator of doc/results.md.
     - tests/results_table_test.py in ``make unit-test`` (CI)
   * - R29
     - The core is 0.205 mm2, seven times its area budget, mostly empty.
     - major
     - Not fixed here. The compensation change keeps the core within its
       outline (303.3 by 672.0 um); dense placement belongs to the
       drawing of the whole regulator, which covers this finding.
     - open; the next drawing step
   * - F1
     - Low power, slow transistors at -20 to 85 C, ripple within 1.45 to
       1.50 V: VOUT leaves 1.18 to 1.22 V.
     - major
     - Open, 21.60 mV at slow_cold; three attempts
       (doc/notes/ripple_low_power.md).
     - ripple_low bench, row ripple_low (CI)
