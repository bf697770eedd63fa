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

doc/results.md gives every row of signoff/ldo.toml and signoff/ldo_core.toml
at each corner, the worst mismatch sample, the real-number model's
rejection and the rejection of each C_B code. It is written by
tools/results_table.py from the clean-clone CI run named in its first
lines, in which ldo_core (bias, soft-start, OTA, second stage, injector
and C_B bank) is simulated from the netlist extracted from its drawn
layout, and the pass device and divider from their schematics with
estimated wire loads. The same script writes the electrical
characteristics of the datasheet (doc/datasheet.rst, section 4).
signoff/pending gives the reason for every row that misses, with the
attempts recorded in doc/notes/.

Device saturation margins are read from the leaf schematics by `make
crossings` and recorded in doc/crossings.rst, because the extracted core
renumbers its devices.

## 4. Use

The project needs the chip machine's tools: ngspice, xschem, KLayout, the
ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the project's sign-off
command (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the misses of the crossing runs under
the name ldo_crossings.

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
signoff/ldo.toml, and last tools/op_fallback.sh, which fails when a run
log used ngspice's transient operating point and signoff/pending does
not list it):

    make test

Run the shortest bench of each block at the crossings of the
specification's ranges, and the device saturation margins at the
sign-off corners, both on the leaf schematics and outside CI (about
30 minutes on 8 cores; doc/crossings.rst records the results):

    make crossings

The real-number model of the regulator (model/ldo.sv, described in
doc/model.rst) runs in Icarus. `make model-test` runs its self-checking
testbench and is part of `make test`. The model bench of
signoff/ldo.toml takes the model's parameters from block runs at each
corner and compares its rejection with the transistors' (row
model_psr). The records too long for CI run on the model from a named
model run:

    make model-records MODEL_RUN=build/signoff/ldo/spec/model

The datasheet's curves are simulated at tt into a named run and then
drawn from it; `make plots` installs matplotlib into build/venv with pip:

    make plot-run plots

The IP has no logic: its control pins are static levels, so there is no
logic bench or flow.

`.ci/run` installs what is missing, runs `make test` and prints
signoff/pending. tools/loop_bode.py redraws the loop-gain figure of the
loop note; it needs matplotlib, installed with pip.
