.. ---------------------------------------------------------------
.. datasheet.rst  joiner-rail capacitor-less LDO datasheet
.. ---------------------------------------------------------------

joiner-rail datasheet
=====================

1. Description
--------------

joiner-rail is a capacitor-less low-dropout regulator in IHP SG13G2 for
the pixel-column readout of an image sensor. It delivers 1.20 V at 50 uA
to 20 mA from a 1.45 to 2.0 V buck rail that switches near 2.5 MHz, into
a 100 pF on-die load, from -20 to 85 C. No external capacitor is needed.

Supply rejection at 100 kHz comes from the loop and from capacitor
cancellation. The compensation capacitor C_F pushes a current s C_F VIN
into the error amplifier's output node. A trimmed bank C_B feeds a
common-gate injector, whose mirror of gain N sources N (I_B - s C_B VIN)
into the same node, so that N C_B cancels C_F. The bank is trimmed once,
at test, for the best rejection at 100 kHz.

The regulator has a full mode (to 20 mA) and a low-power mode (to 2 mA,
below 45 uA of ground current). A ready signal RDY holds the soft-start
and the pass gate until the bias core runs and VIN is high enough.

The blocks are shown below.

::

           REF --->(+)
                    ldo_ota --a--> ldo_stage2 --PG--> ldo_pass ---> VOUT --+--> 100 pF, load
  TAP > ldo_softstart -FB->(-)  d   (C_C, R_Z          (C_X PG to VOUT)    |
   ^                          ^      PG to a)                              |
   |                          +---------------- C_F <----------------------+
   +--- ldo_divider <--------------------------------------------------------+
        TRIM_OUT[3:0]

  VIN --> ldo_cbank --CGS--> ldo_injector --> a      N (I_B - s C_B VIN)
          TRIM_CB[2:0]

  ldo_bias (beta multiplier, start-up, EN, MODE, RDY) biases every block

The blocks of the core (ldo_bias, ldo_softstart, ldo_ota, ldo_stage2,
ldo_injector, ldo_cbank) are drawn as one cell, ldo_core. The pass device
and the divider are separate cells.

2. Pins
-------

The IP has the following pins. Control inputs are static levels of 0 or
VIN.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - 1.45 to 2.0 V input rail
   * - VSS
     - ground
     - ground and substrate
   * - VOUT
     - output
     - 1.20 V, with the 100 pF on-die load outside the IP
   * - REF
     - input
     - 1.00 V reference from a 10 kOhm source
   * - EN
     - input
     - 1 enables the regulator
   * - MODE
     - input
     - 1 full mode (to 20 mA), 0 low-power mode (to 2 mA)
   * - TRIM_CB[2:0]
     - input
     - C_B code 0 to 7
   * - TRIM_OUT[3:0]
     - input
     - output code 0 to 15, about 5 mV a step, code 8 nominal

3. Operating conditions
-----------------------

The characteristics of section 4 hold under the following conditions.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VIN
     - 1.45 to 2.0 V, with up to 50 mVpp ripple near 2.5 MHz
   * - Load current
     - 50 uA to 20 mA (full mode), 50 uA to 2 mA (low-power mode)
   * - Load capacitance
     - 100 pF on die
   * - Temperature
     - -20 to 85 C
   * - Corners judged
     - tt 1.8 V 27 C; slow_cold ss 1.45 V -20 C with worst-case passives;
       fast_hot ff 2.0 V 85 C with best-case passives; ten mismatch samples at tt

Exception: in low-power mode with slow transistors, across -20 to 85 C
(failing at 27 and 85 C as well as at slow_cold), the 2.5 MHz ripple
near the low end of VIN takes VOUT outside 1.18 to 1.22 V. At slow_cold,
with 50 mVpp between 1.45 and 1.50 V and a 1 mA load, VOUT spans 1.1834
to 1.2216 V, 21.60 mV from 1.200 V against the 20 mV of the output
window (row ripple_low, the clean-clone CI run of 2026-12-24 20:43 UTC,
ldo_core extracted). Full-mode operation and VIN near 2.0 V stay inside
the window (section 10).

4. Electrical characteristics
-----------------------------

Each row is judged by `signoff run signoff/ldo.toml` at the three corners,
with ldo_core simulated from the netlist extracted from its layout, and
the pass device and divider from their schematics with estimated wire
loads. Row model_psr compares the real-number model with the same
transistor circuit. The codes are those that the trim procedure of
section 7 chooses inside each bench. The reason for every open row is
listed in section 10.

.. include:: characteristics.rst

5. Typical curves
-----------------

The curves below come from one `signoff sim` run at tt (`make plot-run`),
drawn by tools/plots.py (`make plots`), with ldo_core extracted. Each
figure names the target and the date of its run in its corner. That run
was made before the second-stage sink M6 was lengthened for the ground
current under mismatch (doc/notes/mismatch_bias.md), and the curves were
not drawn again after it. The tables of section 4 come from the later CI
run.

The rejection against frequency for each C_B code, and with the bank's
plates held quiet, is given below at 20 mA in full mode.

.. image:: figures/rejection.png

Above the loop's crossover the supply gain rises to a peak of about
+5 dB between 15 and 20 MHz at 20 mA (row psr_peak, section 10). The pass
gate is then held by its capacitances, and the part that returns to the
second stage's input keeps it from following VIN exactly. Supply noise in
that band reaches VOUT amplified and must be filtered ahead of VIN.

The loop gain and phase are given below at VIN 2.0 V, where the margins
are least, at 50 uA and 20 mA in full mode and at 50 uA and 2 mA (the
largest load) in low-power mode.

.. image:: figures/loop_gain.png

The response to a load step from 0.1 to 20 mA and back, with 1 us edges,
is given below in full mode.

.. image:: figures/load_step.png

Start-up after EN rises at 1 us, in full mode at 50 uA, is given below
with RDY.

.. image:: figures/startup.png

VOUT across a change from full to low-power mode at 10 us and back at
50 us, at 2 mA, is given below.

.. image:: figures/mode_change.png

6. Operation
------------

With EN low the regulator draws only leakage, the pass gate is held at
VIN and VOUT is not driven. EN also clamps the high-impedance nodes of
the disabled core (nodes a and d and the injector's mirror to VIN, the
injector input CGS to VSS, and two nets of the bias core to VIN), so that
every start begins from the same state. When EN rises, the bias core starts, and RDY
is asserted once the core current flows and VIN exceeds the ready
threshold (about 1.27 V at tt). RDY releases the pass-gate hold and the
soft-start, which ramps FB from the divider tap with a time constant of
about 3 us, so that VOUT rises without overshoot.

MODE selects the bias currents of the OTA, the second stage and the
injector. A change of MODE under a steady load does not restart the
regulator. The largest load in low-power mode is 2 mA.

7. Trim procedure
-----------------

The trim is made once, at test, at 27 C and VIN 1.8 V, in full mode.

1. With a 20 mA load, apply a small sine at 100 kHz on VIN and measure
   \|VOUT/VIN\| for each C_B code 0 to 7. Keep the code with the lowest
   rejection.
2. With that C_B code and a 1 mA load, measure VOUT for each output code
   0 to 15, and keep the code nearest 1.200 V.

Every bench of the sign-off runs the same procedure on its own circuit,
corner and mismatch sample before it measures (bench/trim.inc). The
codes found are printed in each run's log as trim_cb_code and
trim_out_code.

8. Layout
---------

ldo_core is drawn by layout/ldo_core.py with the kit's PCells (`make
layout`). The input pair is common-centroid with dummies. The OTA
mirror, the boost sinks and the injector mirror are interdigitated. C_C,
C_F and the C_B units are identical 7 um cap_cmim units in one array
with a dummy ring, with their bottom plates on VIN, VOUT or PG, so that
the high-impedance nodes a, d and CGS carry top plates only. Every
high-impedance track runs between VSS shields. DRC, LVS and the
injection gain of the drawn core are judged by `signoff run
signoff/ldo_core.toml`, whose figures are in section 4. The core
measures 303.3 um by 672.0 um (0.204 mm2, figure ldo_core.area_um2 of
the clean-clone CI run of 2026-12-24 03:12 UTC).

.. image:: figures/ldo_core.png

9. Real-number model
--------------------

model/ldo.sv is a real-number SystemVerilog model of the regulator for
system simulation. It covers both modes, both trim codes, load steps and
supply rejection, and its equations, parameters and limits are given in
the document Real-number model. The
parameters of its core come from the extracted ldo_core at the corner and
VIN of use, with the model's nodes held at the regulator's levels, and
those of the pass device, bank and divider from their schematics. The
model bench of the sign-off configuration makes them and prints the
model's rejection at 100 kHz next to the transistors' (row model_psr).

10. Verification status
-----------------------

The rows and items that are not met yet are listed below, each with its
best figure and reason, as CI prints them.

.. literalinclude:: ../signoff/pending
   :language: none
