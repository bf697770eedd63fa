.. ---------------------------------------------------------------
.. loop_note.rst  regulation loop analysis and compensation
.. ---------------------------------------------------------------

Regulation loop
===============

1. Structure
------------

The loop has three inverting stages: the five-transistor OTA (FB on the
inverting input, output node a), the PMOS common-source second stage
(output PG) and the PMOS pass device. Two capacitors compensate it.

* C_C (3 pF) in series with R_Z (13 kOhm) spans the second stage from PG
  to node a.
* C_F (2 pF) runs from VOUT into the diode node d of the OTA's PMOS mirror.
  Current into d leaves node a with inverted sign, so C_F closes a negative
  Miller loop around the second stage and the pass device. Below the
  inner loop's bandwidth the outer crossover is beta g_m1 / (2 pi C_F).

The pass transconductance spans about 80 times from 50 uA to 20 mA, and
C_C with R_Z alone cannot hold the margin at both ends. The C_F loop
takes over at light load, where the output pole g_m,pass / C_L is lowest.

2. Inner loop through C_F
-------------------------

The loop VOUT, C_F, d, mirror, a, PG, VOUT stays closed when the
regulation loop is broken at the feedback tap. Its gain at 20 mA is about
(C_F / C_C) g_m,pass / g_ds,pass below the output pole, and the pole of
node d (g_m of the mirror diode over C_F) sits inside it. With the mirror
at 1 uA a side, C_C = C_F = 3 pF and R_Z = 20 kOhm, the regulator
oscillated at 1 mA and 5 mA with 0.1 to 0.15 V of ripple, while the margin
read at the tap was above 45 degrees. The tap margin alone is therefore no
proof of stability.

The fix raises the current of the mirror diode. Two NMOS sinks of 5 uA
(1.25 uA in low-power mode), one on d and one on a, lift the mirror to
6 uA a side without changing the pair's current or the balance of node a.
The values of C_C, C_F and R_Z were then chosen by a scan of small-step
transients (10 % load steps at 50 uA, 200 uA, 1 mA, 5 mA and 20 mA in
full mode and 50 uA, 500 uA and 2 mA in low power), keeping only sets
whose ringing died out, and then by the loop gain at the tap. The rows
ring_full and ring_low keep the transient check at every corner.

A capacitor from node a to VSS, equal to C_F, was tried first to cancel
the supply current that C_F pushes through the mirror (section 4). It
added a pole at node a and made the loop oscillate at every load, so it
was removed.

3. Loop gain at typical
-----------------------

The table below gives the loop gain broken at the feedback tap by double
injection, at tt, 27 C, VIN 1.8 V, mid trim codes, on the leaf
schematics with C_X in ldo_pass. It was made by tools/loop_bode.py on
2026-12-24, which also draws the figure. The sign-off stability bench
gives the margins of every row point at each corner and both ends of
VIN.

.. list-table::
   :header-rows: 1

   * - Mode
     - Load
     - Crossover (MHz)
     - Phase margin (deg)
     - Gain at 100 kHz (dB)
     - Highest gain above 5 MHz (dB)
   * - full
     - 50 uA
     - 1.26
     - 59
     - 23.9
     - -15.1
   * - full
     - 2 mA
     - 1.58
     - 94
     - 24.0
     - -7.9
   * - full
     - 20 mA
     - 1.57
     - 95
     - 23.9
     - -8.1
   * - low power
     - 50 uA
     - 0.52
     - 73
     - 14.1
     - -31.4
   * - low power
     - 500 uA
     - 0.58
     - 90
     - 15.1
     - -18.3
   * - low power
     - 2 mA
     - 0.52
     - 92
     - 14.1
     - -18.9

.. image:: figures/loop_bode.png

The margin is least at 50 uA in full mode, where the pass device's g_m
is smallest and C_X slows PG the most. Above 5 MHz the loop gain stays
at -8 dB or less, because the gate loop is held below the PG pole by
C_X (section 6). The sign-off stability bench prints the margin at every
downward crossing, so a peak that reaches 0 dB at a corner is seen
there.

4. Rejection at 100 kHz
-----------------------

Node d follows VIN through the mirror diode while VOUT is quiet, so C_F
draws s C_F VIN from d, and the mirror delivers it into node a. The loop
gain at 100 kHz (24 dB) then limits the rejection to about -23 dB. The
pass gate already follows VIN through node a and the second stage
(\|v(PG)/v(VIN)\| = 1.01 at 100 kHz), so current injected at PG has
nothing to cancel: an ideal capacitor of up to 8 pF from VIN to PG moved
the rejection by less than 0.1 dB.

The injector therefore delivers its cancellation current into node a. The
common gate takes s C_B VIN out of its bias current I_B, and a PMOS mirror
of gain N = 4 sources N (I_B - s C_B VIN) into node a, while an NMOS sink
returns the DC part. N C_B then cancels C_F. The bank spans 0.29 to
0.81 pF (N C_B from 1.2 to 3.2 pF) in steps of 73.5 fF. At typical and
20 mA the trim chose code 3, which gives -31.5 dB at VIN 1.6 V and
-35.6 dB at 2.0 V, against -20.8 and -24.1 dB with the bank plates held
quiet (psr bench in the sign-off run of 2026-12-22). The best code moves
with VIN: at 1.6 V it is code 7 at -38.5 dB.

5. Changes after the first cut
------------------------------

The figures above are of the first cut (sign-off run of 2026-12-22). The
corner work changed the loop as follows, and the README's results table
gives the margins of the present circuit with the run that made them.

* C_F was raised from 2 to 3 pF (40 units of the bank's 7 um cap_cmim)
  and the OTA tail from 2 to 3 uA, so the crossover stays near 1.6 MHz
  while the C_F pole rises. The 50 uA margin at fast_hot rose from 39.0
  to 43.3 degrees and the undershoot fell below 200 mV at every corner,
  while the gate-loop peak at 20 mA rose from -4.9 to -1.3 dB.
* The boost sinks are two 2 uA units a side, each degenerated by about
  0.16 V of rhigh, fed from their own bias leg.
* The C_B bank's fixed part grew from 4 to 6 units to re-centre it on
  the larger C_F, and the trim now picks code 4 at every corner.
* The injector's common gate is biased by one replica diode on rhigh, so
  that it keeps its headroom at VIN 1.45 V and ss -20 C.

6. Gate loop
------------

The loop VOUT, C_F, d, mirror, a, second stage, PG, pass device, VOUT
stays closed when the regulation loop is broken at the tap, so the
gate_loop bench breaks it at C_F's own VOUT plate (core pin VOUT_CF) with
the same double injection as the stability bench, on the extracted core.
Below the d pole node d passes s C_F VOUT into the mirror, and above it
the loop's gain is about g_m3 (R_Z + 1/(s C_C)) g_m,pass/(s C_L). The
R_Z zero gives it a single slope, but with C_C and R_Z alone it crossed
unity near 27 MHz, past the PG pole and close to the node-a pole.

The poles and zeros of both loops are given below at VIN 2.0 V and
20 mA in full mode, before and after the change, from the extracted core.
Each comes from tools/gate_poles.py on the 20 mA point of the gate_loop
bench (``signoff sim signoff/ldo.toml gate_loop``, 2026-12-23), which
reads the extracted devices' operating point: the d pole is
(g_m3 + g_ds)/(2 pi (C_F + C_d)), the R_Z zero is read from the phase of
the C_C branch, the PG pole is g_m5/(2 pi C_PG) without C_X, and the
node-a pole is 1/(2 pi R_Z C_a). The crossover and margin are those of
the gate_loop bench itself. The run before the change at ss -20 C
reached some of its trim points only by ngspice's transient fallback;
its gate-loop figures come from a converged final operating point.

.. list-table::
   :header-rows: 1

   * - Figure (MHz)
     - Before, tt
     - Before, ss -20 C
     - After, tt
     - After, ss -20 C
   * - d pole
     - 2.89
     - 2.47
     - 2.89
     - 2.47
   * - R_Z zero
     - 4.06
     - 3.39
     - 1.80
     - 1.51
   * - PG pole, without C_X
     - 10.3
     - 9.69
     - 10.3
     - 9.67
   * - node-a pole
     - 32.6
     - 30.6
     - 16.6
     - 15.6
   * - output pole, g_m,pass/(2 pi C_L)
     - 195
     - 204
     - 195
     - 204
   * - crossover of the C_X loop
     - none
     - none
     - 85.2
     - 95.0
   * - gate-loop crossover
     - 27.0
     - 26.9
     - 11.9
     - 10.6
   * - gate-loop margin (deg)
     - 7.8
     - 6.0
     - 63.6
     - 66.3
   * - highest abs(VOUT/VIN) (dB)
     - +20.1
     - +23.4
     - +5.1
     - +5.0
   * - frequency of that peak
     - 27.5
     - 27.5
     - 17.4
     - 15.8

The regulation loop keeps its crossover near 1.6 MHz (β g_m1/(2 pi C_F),
unchanged), so the rejection at 100 kHz keeps its loop share.

6.1 Compensations compared
~~~~~~~~~~~~~~~~~~~~~~~~~~

Five changes were compared by the gate-loop, loop-gain and supply-gain
sweeps at tt and at ss -20 C, VIN 2.0 V, 20 mA, and by the rejection at
100 kHz at slow_cold, VIN 1.6 V. They were run on the leaf schematics
with ideal capacitors standing in for MIM units and the codes fixed at
C_B 4 and output 8 (rejection with the trim), in scratch copies of the
netlist outside the repository. The table below gives the figures
(gate-loop margin, highest regulation-loop gain above the crossover,
highest \|VOUT/VIN\| from 10 Hz to 100 MHz, rejection at 100 kHz).

.. list-table::
   :header-rows: 1

   * - Compensation
     - Gate loop, tt / ss (deg)
     - Loop-gain peak, tt / ss (dB)
     - Supply-gain peak, tt / ss (dB)
     - psr_100k, slow_cold (dB)
   * - Before (C_C 41 units, R_Z 48 um)
     - 8.2 / 6.7
     - crosses 0 dB three times
     - +19.6 / +21.7
     - -35.8
   * - A: R_Z halved, tail 2.25 times
     - 28.0 / 31.4
     - -6.7 / -7.5
     - +8.5 / +8.3
     - -35.0
   * - B: common-gate buffer for C_C
     - -57.7 / -57.9
     - -6.0 / -6.1
     - not read, unstable
     - not run, unstable
   * - C: C_X 3 pF
     - 60.1 / 62.2
     - -7.0 / -7.1
     - +5.1 / +5.3
     - -35.6
   * - D: C_X 8 pF, R_Z 92 um, C_C 47 units (kept)
     - 64.5 / 64.8
     - -7.9 / -7.8
     - +5.4 / +5.5
     - -35.6
   * - E: C_X 6 pF, R_Z 72 um, C_C doubled
     - 71.8 / 71.6
     - -8.1 / -8.0
     - +4.8 / +5.0
     - not run

The faster mirror and the stronger second stage were not tried again,
because they raise this loop's gain. Halving R_Z damps the loop only
while the zero stays near the d pole, and it lowers the regulation
crossover. A common-gate buffer for C_C, with its source following VIN,
removes the zero that the gate loop rests on, so that loop has no margin
at all, although the stability bench still reads 104 degrees because it
does not break it. A Miller capacitor C_X from VOUT to PG closes a local
loop around the pass device, whose crossover (C_X/(C_X + C_PG)) g_m,pass
/(2 pi C_L) lies near 90 MHz at 20 mA; inside it the pass stage behaves
as an integrator on C_X, and the gate loop crosses unity near 11 MHz,
below the PG pole, with about 65 degrees. C_X alone costs margin at light
load, where g_m,pass is small and the Miller effect of C_X slows PG, so
R_Z grows to 24 kOhm and C_C to 47 units, which restores the 50 uA
margins in both modes. Doubling C_C as well gave the best margins but
would make the core larger. The change kept is C_X = 8 pF in ldo_pass
with R_Z = 24 kOhm and C_C = 3.5 pF, because it meets every margin with
no new device in the core and no change to β g_m1/C_F.

The rejection at 100 kHz was run again on the extracted core with the
trim (``signoff sim signoff/ldo.toml psr --corner CORNER -j 3``,
2026-12-24, VIN 1.6 V, 20 mA). The table below sets it against the
clean-clone CI run of 2026-12-23 16:08 UTC, before C_X.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before C_X (dB)
     - With C_X (dB)
   * - psr_100k, tt
     - -36.51
     - -36.82
   * - psr_100k, slow_cold
     - -34.81
     - -34.04
   * - psr_100k, fast_hot
     - -39.57
     - -38.87
   * - psr_100k, worst of 10 samples at tt
     - -34.95
     - -32.43
   * - psr_2m5, slow_cold (stretch row)
     - -16.18
     - -12.01

The nominal corners keep their rejection within 0.8 dB. The worst
mismatch sample reads 2.5 dB less than in the CI run before C_X and
falls below the -34 dB that the design review, R33, asks to keep (row
psr_100k_mismatch_margin, open). Its deck run without C_X moves by 0.3 dB
only. In that sample a residual in quadrature with the bank's current
sets a floor of -34 dB at fast_hot that no C_B code cancels
(doc/notes/psr_mismatch_floor.md). At 2.5 MHz, above the regulation crossover, C_X holds PG partly to
VOUT instead of VIN, so the stretch row psr_2m5 loses 1.3 dB at tt
(-12.81 to -11.48 dB) and 4.2 dB at slow_cold. In low-power mode C_X
moves the supply-gain peak down to 4.6 MHz (+1.3 dB at 1 mA, slow_cold),
close to the buck's 2.5 MHz, where the supply gain is then about 0 dB.
With slow transistors, across -20 to 85 C (failing at 27 and 85 C as
well as at slow_cold), the ripple then takes VOUT outside its window in
low power (rows ripple_low and function, open;
doc/notes/ripple_low_power.md).

The supply-gain peak stays near +5 dB at 15 to 20 MHz. Above the
regulation crossover the pass gate is held by its capacitances, and the
part of them that returns to node a (C_C) keeps v(PG) from following VIN
exactly, which sets \|VOUT/VIN\| near (C_vout + C_gnd)/C_vout. The three
attempts on it are in doc/notes/loop_gate_loop.md, and psr_peak stays
open.

7. Open items
-------------

The supply-gain peak rows psr_peak and psr_peak_low are listed in the
pending file with their figures. The ring rows and the gate-loop peak
rows are still run at every corner as a second view of the same loop.
