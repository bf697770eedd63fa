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

The stability bench of the sign-off run gives the same margins at every
row load point (50.1 degrees at 50 uA in full mode, 76.3 degrees at 50 uA
in low power, and more elsewhere). The table below gives the loop gain broken at the feedback tap by double
injection, at tt, 27 C, VIN 1.8 V, mid trim codes. It was made by
tools/loop_bode.py, which also draws the figure.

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
     - 1.27
     - 50
     - 24.0
     - -20.8
   * - full
     - 2 mA
     - 1.66
     - 98
     - 24.1
     - -6.9
   * - full
     - 20 mA
     - 1.62
     - 101
     - 24.0
     - -4.9
   * - low power
     - 50 uA
     - 0.47
     - 76
     - 13.1
     - -36.1
   * - low power
     - 500 uA
     - 0.46
     - 95
     - 13.1
     - -17.3
   * - low power
     - 2 mA
     - 0.46
     - 96
     - 13.1
     - -9.2

.. image:: figures/loop_bode.png

At 20 mA a resonance of the gate loop near 25 MHz rises to -4.9 dB. A
larger R_Z raises the margin at 50 uA but lifts this peak above 0 dB,
so R_Z = 13 kOhm is a compromise between the two ends. The sign-off
stability bench prints the margin at every downward crossing, so a peak
that reaches 0 dB at a corner is seen there.

4. Rejection at 100 kHz
-----------------------

Node d follows VIN through the mirror diode while VOUT is quiet, so C_F
draws s C_F VIN from d, and the mirror delivers it into node a. The loop
gain at 100 kHz (24 dB) then limits the rejection to about -23 dB. The
pass gate already follows VIN through node a and the second stage
(|v(PG)/v(VIN)| = 1.01 at 100 kHz), so current injected at PG has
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

6. Open items
-------------

The margin at fast_hot and 50 uA and the gate-loop peak rows are judged
by sign-off and listed in the pending file where they miss. The margin of
the gate loop itself (the loop broken at the pass gate with the tap and
C_F paths closed) is not reported as a figure, because the open-loop
circuit at that break has a right-half-plane pole near 30 Hz and the Bode
margin there is not meaningful. The ring rows and the gate-loop peak rows
stand in for it.
