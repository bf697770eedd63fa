# joiner-rail

joiner-rail is a capacitor-less low-dropout regulator in IHP SG13G2 for
the pixel-column readout of an image sensor. It supplies 1.20 V at 50 uA
to 20 mA from a noisy 1.45 to 2.0 V buck rail into a 100 pF on-die load,
over -20 to 85 C. Supply rejection at 100 kHz comes from the loop and from
capacitor cancellation: a trimmed bank C_B of cap_cmim units feeds a
common-gate injector, whose mirrored current s N C_B VIN cancels the
supply current that the compensation capacitor C_F pushes into the error
amplifier's output node.

## 1. Block diagram

```
           REF ──►(+)
                   ldo_ota ──a──► ldo_stage2 ──PG──► ldo_pass ──► VOUT ─┬─► 100 pF, load
 TAP ► ldo_softstart ─FB─►(-)  d   (C_C, R_Z          (6 mm)            │
  ▲                          ▲      PG to a)                            │
  │                          └───────────── C_F ◄───────────────────────┤
  └── ldo_divider ◄─────────────────────────────────────────────────────┘
      TRIM_OUT[3:0]

 VIN ──► ldo_cbank ──CGS──► ldo_injector ──► a      N (I_B - s C_B VIN)
         TRIM_CB[2:0]

 ldo_bias (beta multiplier, start-up, EN, MODE, RDY) biases every block
```

Every MOS is sg13_hv. The leaf cells are xschem schematics in xschem/,
netlisted by `make netlist`. spice/ldo_core.spice and spice/ldo.spice are
the hand-written levels above them. The loop and its compensation are
described in doc/loop_note.rst, and the review findings with the runs
that cover them in doc/design_review.rst. Design failures met on the way
are kept in doc/notes/.

## 2. Pins

The IP has the following pins. Control inputs are static levels of 0 or
VIN.

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.45 to 2.0 V input rail |
| VSS | ground | ground and substrate |
| VOUT | output | 1.20 V, 100 pF on-die load outside the IP |
| REF | input | 1.00 V reference from a 10 kOhm source |
| EN | input | 1 enables the regulator |
| MODE | input | 1 full speed (to 20 mA), 0 low power (to 2 mA) |
| TRIM_CB[2:0] | input | C_B code 0 to 7 |
| TRIM_OUT[3:0] | input | output code 0 to 15, 5 mV a step, code 8 nominal |

## 3. Results

The table below gives every row of signoff/ldo.toml at each corner, with
the worst of the row's load, mode and supply points, and the worst of the
ten mismatch samples (at tt) where the row has them. Every figure comes
from the whole `signoff run signoff/ldo.toml` started on 2026-12-23 at
05:44 UTC on this revision, with ldo_core (bias, soft-start, OTA, second
stage, injector and C_B bank) simulated from the netlist extracted from
its drawn layout, and the pass device and divider from their schematics
with estimated wire loads. Sign-off labels such mixed runs "schematic".
The codes are those chosen by the trim procedure inside each bench (C_B
code 4 at every corner, output code 8 or 9). signoff/pending gives the
reason for every row that misses.

After that run a series R-C from CGS to VSS was added to the injector to
remove the 2.5 MHz ripple in low-power mode. The function, iq and psr
benches of the changed circuit at the three corners, and psr_100k under
mismatch at tt, are given in the note function: soft-start tail in the
50 uA window at slow_cold (section 6). The other rows below have not been
run on it.

| Row | Limit | tt | slow_cold | fast_hot | mismatch | Status |
|---|---|---|---|---|---|---|
| function_tt, function | at most 20 mV | 18.8 mV | 25.8 mV | 17.3 mV | | open at slow_cold |
| vout_trimmed_min | at least 1.18 V | 1.196 V | 1.197 V | 1.200 V | 0 V (sample 1), else 1.191 V | open under mismatch |
| vout_trimmed_max | at most 1.22 V | 1.199 V | 1.199 V | 1.203 V | 1.209 V | met |
| vout_untrimmed_spread | reported | | | | sigma 6.3 mV | stretch |
| dropout_error, VIN 1.45 V | at most 1.5 % | 0.088 % | 0.078 % | 0.079 % | | met |
| psr_100k, VIN 1.6 and 2.0 V | at most -30 dB | -39.8 dB | -39.8 dB | -41.3 dB | -39.4 dB | met |
| psr_2m5 | at most -20 dB | -14.3 dB | -12.3 dB | -16.1 dB | | stretch, missed |
| psr_dc | at most -60 dB | -50.4 dB | -51.3 dB | -48.7 dB | | stretch, missed |
| pm_full, 50 uA to 20 mA | at least 45 deg | 55.7 deg | 69.5 deg | 41.7 deg | | open at fast_hot |
| pm_low, 50 uA to 2 mA | at least 45 deg | 85.0 deg | 91.9 deg | 72.3 deg | | met |
| undershoot | at most 200 mV | 182.3 mV | 182.5 mV | 199.6 mV | | met |
| iq_full / iq_low | at most 180 / 45 uA | 126.4 / 41.0 uA | | | | met |
| startup_full / startup_low | at most 20 us | 7.5 / 7.5 us | 11.9 / 11.7 us | 4.5 / 5.3 us | | met |
| overshoot_full / overshoot_low | at most 5 % | below 0.001 % | 0.014 / 0.013 % | below 0.001 % | | met |
| bias_startup | at most 5 us | 0 us | 0 us | 0 us | | met |
| model_psr | at most 3 dB | 4.09 dB | 12.47 dB | 4.71 dB | | open |

The model_psr figures are the worst of VIN 1.6 and 2.0 V from single
runs of the bench `model` on the same revision with the real-number model
(`signoff sim signoff/ldo.toml model --corner CORNER --samples 0`,
2026-12-23), since the whole run above had no model yet.

The project's own rows, from the design review, are given below from the
same run.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| ring_full / ring_low | at most 0.1 | 0.0005 / 0.0044 | 0.0004 / 0.0062 | 0.0006 / 0.0049 | met |
| gate_peak_full | at most -6 dB | -0.95 dB | -3.38 dB | -0.72 dB | open |
| gate_peak_low | at most -6 dB | -3.27 dB | -3.95 dB | -2.39 dB | open |
| ramp_overshoot | at most 5 % | 38.1 % (low power) | 0.09 % | below 0.001 % | open at tt |
| mode_excursion | at most 20 mV | 21.2 mV | 24.7 mV | 21.2 mV | open |
| mode_rdy | at least 0.9 | 0.999 | 0.999 | 0.999 | met |
| release_overshoot | at most 200 mV | 163.8 mV | 189.9 mV | 155.7 mV | met |
| bias_startup_slow_ramp | at most 5 us | 0 us | 0 us | 0 us | met |
| pg_hold | at most 200 mV | 81.0 mV | 79.6 mV | 76.7 mV | met |

signoff/ldo_core.toml judges the drawn core alone. Its `signoff run` of
this revision (2026-12-23, 06:07 UTC, in a clean clone as CI runs it) reports zero DRC errors, an LVS match, an area of
0.159 mm2 (284.5 x 557.2 um, against the 0.03 mm2 of the plan's budget,
because every high-impedance track runs between VSS shields and every row
has its own channel), and an injection gain of 1894 nA/V at tt against
the design's 1875 nA/V. Both planted faults (the injector mirror entered
at a quarter of its width, and the C_F units drawn with their plates
exchanged) are caught.

The rejection bench prints the C_B sweep of the design review. At tt,
20 mA, the 100 kHz rejection on the extracted core is given below for
each code and for the bank plates held quiet. The trim, run at 1.8 V,
chose code 4, which is within one code of the best at 1.6 and 2.0 V and
17 to 19 dB better than the quiet bank.

| C_B code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | quiet |
|---|---|---|---|---|---|---|---|---|---|
| VIN 1.6 V (dB) | -30.1 | -31.9 | -34.2 | -36.8 | -39.8 | -40.3 | -38.0 | -35.1 | -22.7 |
| VIN 2.0 V (dB) | -31.5 | -33.6 | -36.3 | -39.3 | -42.1 | -40.5 | -37.2 | -34.4 | -23.6 |

The startup bench at tt gives t90 of 7.48 us after a re-enable 5 us after
a disable, a VOUT peak of 1.224 V for a 20 mV REF step 20 us after EN,
and a lowest OTA tail node of 0.298 V (full) and 0.339 V (low power) after
EN. The dc bench's tail node at VIN 1.45 V and full load is 0.258 V at
slow_cold. Device saturation margins are read from the leaf schematics
by `make crossings` and recorded in doc/crossings.rst, because the
extracted core renumbers its devices.

## 4. Use

The project needs the chip machine's tools: ngspice, xschem, KLayout, the
ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the project's sign-off
command (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the parts not built yet.

Run the whole-circuit function bench at the typical corner:

    make function

Draw the core (build/gds/ldo_core.gds) and its picture
(doc/figures/ldo_core.png):

    make layout layout-png

layout/ldo_core.py draws ldo_core (bias, soft-start, error amplifier,
second stage, injector and bank) with the kit's PCells. Its tables copy
the leaf schematics: a changed size is a change of that device's line, and
the number of C_C, C_F or C_B units is the range of its line; the unit
array, the rows and the routes follow. The high-impedance nets (A, D,
CGS, FB, ZC, TAP, the node of the CGS shunt and the bank's switch nodes)
are listed in HIGH_Z and run between VSS shields on their tracks and on
the bus, because some tens of fF between two of them undo the
cancellation of supply ripple. A new net of that kind must be added to
the list. signoff/ldo_core.toml checks the
core alone (DRC, LVS, and the injector's current per volt of VIN), and
signoff/ldo.toml simulates the core from its extracted layout.

Run the tests as CI does (netlists, the layout, the tests of the project's
own measurements, then `signoff run` on signoff/ldo_core.toml and
signoff/ldo.toml):

    make test

Run the shortest bench of each block at the crossings of the
specification's ranges, and the device saturation margins at the
sign-off corners, both on the leaf schematics and outside CI (about
30 minutes on 8 cores; doc/crossings.rst records the results):

    make crossings

`.ci/run` installs what is missing, runs `make test` and prints
signoff/pending. tools/loop_bode.py redraws the loop-gain figure of the
loop note; it needs matplotlib, installed with pip.
