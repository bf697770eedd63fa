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
 VIN ──┬────────────┬──────────────┬────────────────┬──────────────┐
       │            │              │                │              │
   ldo_bias     ldo_ota ──a──► ldo_stage2 ──PG──► ldo_pass ──► VOUT ──► 100 pF, load
   (beta-mult,   ▲(+) ▲(-)  d     (PMOS CS,                     │   │
    start-up,    │    │     ▲      C_C + R_Z PG-a)              │   └─ C_F ─► d
    EN, MODE,   REF   FB ◄──┴─ ldo_softstart ◄── TAP ── ldo_divider ◄┘
    RDY)                  ▲                          TRIM_OUT[3:0]
                          └── a ◄── ldo_injector ◄── CGS ◄── ldo_cbank ◄── VIN
                                   N (I_B - s C_B VIN)        TRIM_CB[2:0]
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

RESULTS_TABLE

## 4. Use

The project needs the chip machine's tools: ngspice, xschem, the
ihp-sg13g2 kit under PDK_ROOT, and `signoff`, the project's sign-off
command (`signoff help`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which also lists the parts not built yet.

Run the whole-circuit function bench at the typical corner:

    make function

Run the tests as CI does (netlists, the tests of the project's own
measurements, then `signoff run` on signoff/ldo.toml):

    make test

`.ci/run` installs what is missing, runs `make test` and prints
signoff/pending. tools/loop_bode.py redraws the loop-gain figure of the
loop note; it needs matplotlib, installed with pip.
