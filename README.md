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
 TAP ► ldo_softstart ─FB─►(-)  d   (C_C, R_Z          (6 mm, C_X         │
  ▲                          ▲      PG to a)           PG to VOUT)      │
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

## 2. Results

<!-- results: begin, written by tools/results_table.py -->

The main rows are given below from the run of doc/results.md, the
clean-clone CI run (.ci/run) of 2026-12-24 20:43 UTC, whose verdicts
were OPEN for signoff/ldo.toml and PASS for signoff/ldo_core.toml. The
figure is the worst point of the row at its worst corner, and the worst
sample is the worst of the row's mismatch samples at tt.

| Row | Limit | Worst corner | Figure | Worst sample | Netlist | Status |
|---|---|---|---|---|---|---|
| function | at most 20 mV | slow_cold | 21.84 mV | not sampled | ldo_core extracted | open |
| ripple_low | at most 20 mV | slow_cold | 21.6 mV | not sampled | ldo_core extracted | open |
| vout_trimmed_min | at least 1.18 V | fast_hot | 1.199 V | 1.19 V | ldo_core extracted | met |
| vout_trimmed_max | at most 1.22 V | slow_cold | 1.203 V | 1.211 V | ldo_core extracted | met |
| dropout_error | at most 1.5 % | fast_hot | 0.1533 % | not sampled | ldo_core extracted | met |
| psr_100k | at most -30 dB | slow_cold | -34.55 dB | -33.45 dB | ldo_core extracted | met |
| pm_full | at least 45 deg | fast_hot | 47.29 deg | not sampled | ldo_core extracted | met |
| pm_low | at least 45 deg | fast_hot | 63.21 deg | not sampled | ldo_core extracted | met |
| gate_peak_full | at most -6 dB | fast_hot | -8.039 dB | not sampled | ldo_core extracted | met |
| gate_peak_low | at most -6 dB | slow_cold | -8.406 dB | not sampled | ldo_core extracted | met |
| gate_loop_pm | at least 45 deg | fast_hot | 48.67 deg | not sampled | ldo_core extracted | met |
| gate_loop_pm_low | at least 45 deg | fast_hot | 50.68 deg | not sampled | ldo_core extracted | met |
| psr_peak | at most 0 dB | slow_cold | 5.53 dB | not sampled | ldo_core extracted | open |
| psr_peak_low | at most 0 dB | slow_cold | 1.911 dB | not sampled | ldo_core extracted | open |
| undershoot | at most 200 mV | fast_hot | 128.4 mV | not sampled | ldo_core extracted | met |
| iq_full | at most 180 uA | tt | 139.7 uA | 148.4 uA | ldo_core extracted | met |
| iq_low | at most 45 uA | tt | 44.7 uA | 47.97 uA | ldo_core extracted | met, samples open |
| startup_full | at most 20 us | slow_cold | 11.03 us | not sampled | ldo_core extracted | met |
| startup_low | at most 20 us | slow_cold | 18.17 us | not sampled | ldo_core extracted | met |
| model_psr | at most 3 dB | tt | 0.258 dB | not sampled | model, ldo_core extracted | met |
| injection_gain | at least 1500 nA/V, at most 2250 nA/V | slow_cold | 2075 nA/V | not sampled | ldo_core extracted | met |

Every cell that the Netlist column does not name as extracted
(ldo_divider, ldo_pass) is simulated from its schematic. A model row
compares the real-number model with the regulator on the same netlists.

<!-- results: end -->

Open in low-power mode: with slow transistors, across -20 to 85 C
(failing at 27 and 85 C as well as at slow_cold), the 2.5 MHz ripple near
the low end of VIN takes VOUT outside 1.18 to 1.22 V. At slow_cold, with
the triangle between 1.45 and 1.50 V and a 1 mA load, row ripple_low
reads 21.60 mV against 20 mV,
and the function row's low-power window 21.84 mV (the clean-clone CI
run of 2026-12-24 20:43 UTC, ldo_core extracted;
doc/notes/ripple_low_power.md).

doc/results.md gives every row of signoff/ldo.toml and signoff/ldo_core.toml
at each corner, the worst mismatch sample, the real-number model's
rejection and the rejection of each C_B code. The pass device and the
divider are simulated with estimated wire loads. tools/results_table.py
writes doc/results.md from the sign-off runs of one CI run, together
with the electrical characteristics of the datasheet (doc/datasheet.rst,
section 4) and the table above, which it reads back from doc/results.md
and places between the two marker lines of this file:

    python3 tools/results_table.py "the clean-clone CI run (.ci/run) of DATE" build/signoff

The table above alone is rewritten from the committed doc/results.md
with `python3 tools/results_table.py --readme`. signoff/pending gives
the reason for every row that misses, with the attempts recorded in
doc/notes/.

Device saturation margins are read from the leaf schematics by `make
crossings` and recorded in doc/crossings.rst, because the extracted core
renumbers its devices.

## 3. Pins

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

## 4. Use

The project needs the chip machine's tools: ngspice, xschem, KLayout, the
ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the project's sign-off
command (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the misses of the crossing runs under
the name ldo_crossings.

Run the whole-circuit function bench at the typical corner. It builds
the netlists and draws the core first, because signoff/ldo.toml
simulates the core from its extracted layout:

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

Run the tests as CI does (netlists, the layout, the tests of the
project's own measurements, of the README's results table and of the
committed documents, which must name no absolute path of a machine,
then `signoff run` on signoff/ldo_core.toml and signoff/ldo.toml, and
last tools/op_fallback.sh, which fails when a run log used ngspice's
transient operating point and signoff/pending does not list it):

    make test

Run the shortest bench of each block at the crossings of the
specification's ranges, and the device saturation margins at the
sign-off corners, both on the leaf schematics and outside CI (about
30 minutes on 8 cores; doc/crossings.rst records the results):

    make crossings

The real-number model of the regulator (model/ldo.sv, described in
doc/model.rst) runs in Icarus. `make model-test` runs its self-checking
testbench and is part of `make test`. The model bench of
signoff/ldo.toml takes the model's parameters from the extracted core at
each corner and compares its rejection with the transistors' (row
model_psr). The records too long for CI run on the model from a named
model run:

    make model-records MODEL_RUN=build/signoff/ldo/spec/model

The datasheet's curves are simulated at tt into a named run and then
drawn from it; `make plots` installs matplotlib into build/venv with pip.
PLOT_RUN names the run folder (build/plots/run by default) and PLOT_JOBS
the number of simulations run at once (8 by default):

    make plot-run plots

The IP has no logic: its control pins are static levels, so there is no
logic bench or flow.

`.ci/run` installs what is missing, runs `make function` on its clean
checkout, then `make test`, and prints signoff/pending.
tools/loop_bode.py redraws the loop-gain figure of the loop note; it
needs matplotlib, installed with pip.
