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

## 3. Results at the typical corner

The table below gives every locked row at the typical corner (tt, 27 C,
VIN 1.8 V unless the row sets it). Each figure comes from the transistor
schematics with estimated wire loads, in the `signoff run` of
signoff/ldo.toml made for this revision on 2026-12-22 (its table is
build/signoff/ldo/spec/values.csv), with the codes chosen by the trim
procedure inside each bench (C_B code 3, output code 8 or 9).
signoff/pending lists the rows that miss at another corner or under
mismatch.

| Row | Limit | tt | Status at tt |
|---|---|---|---|
| function_tt | at most 20 mV | 18.1 mV | met |
| vout_trimmed_min, full / low power | at least 1.18 V | 1.1953 / 1.1911 V | met |
| vout_trimmed_max, full / low power | at most 1.22 V | 1.2000 / 1.1984 V | met |
| vout_untrimmed_spread (10 samples) | reported | sigma 17.1 mV | stretch |
| dropout_error, VIN 1.45 V | at most 1.5 % | 0.19 % | met |
| psr_100k, VIN 1.6 / 2.0 V | at most -30 dB | -31.5 / -35.6 dB | met |
| psr_2m5, VIN 1.6 / 2.0 V | at most -20 dB | -8.6 / -24.1 dB | stretch, missed at 1.6 V |
| psr_dc, VIN 1.6 / 2.0 V | at most -60 dB | -45.9 / -39.3 dB | stretch, missed |
| pm_full, 50 uA / 200 uA / 1 mA / 5 mA / 20 mA | at least 45 deg | 50.1 / 79.9 / 96.2 / 99.9 / 100.5 deg | met |
| pm_low, 50 uA / 500 uA / 2 mA | at least 45 deg | 76.3 / 94.8 / 96.5 deg | met |
| undershoot, 0.1 to 20 mA in 1 us | at most 200 mV | 208.5 mV | missed |
| iq_full / iq_low, 50 uA | at most 180 / 45 uA | 119.7 / 35.9 uA | met |
| startup_full / startup_low | at most 20 us | 9.76 / 9.82 us | met |
| overshoot_full / overshoot_low | at most 5 % | 0.004 / 0.004 % | met |
| bias_startup | at most 5 us | 0 us | met |
| model_psr | at most 3 dB | no figure | model not built |

The project's own rows, from the design review, are met at tt in the same
run: ring_full and ring_low stay below 0.001 at every load point, and
ramp_overshoot is 0.02 % in both modes.

The rejection bench prints the C_B sweep of the design review. At tt,
20 mA and VIN 1.6 V the 100 kHz rejection is given below for each code and
for the bank plates held quiet. The trim, run at 1.8 V, chose code 3,
which is interior and 10.7 dB better than the quiet bank (11.5 dB at
2.0 V).

| C_B code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | quiet |
|---|---|---|---|---|---|---|---|---|---|
| 100 kHz, VIN 1.6 V (dB) | -27.4 | -28.6 | -30.0 | -31.5 | -33.4 | -35.4 | -37.4 | -38.5 | -20.8 |

The startup bench at tt gives t90 of 9.76 us after a re-enable 5 us after
a disable, a VOUT peak of 1.2215 V for a 20 mV REF step 20 us after EN,
and a lowest OTA tail node of 0.216 V (full) and 0.275 V (low power) after
EN. The pass current never exceeds 1 mA during these start-ups at 50 uA
(its peak is 0.67 mA), so FB and REF at that moment are not printed.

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
CGS, FB, ZC, TAP and the bank's switch nodes) are listed in HIGH_Z and run
between VSS shields on their tracks and on the bus, because some tens of
fF between two of them undo the cancellation of supply ripple. A new net
of that kind must be added to the list. signoff/ldo_core.toml checks the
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
