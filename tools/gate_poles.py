#!/usr/bin/env python3
# ---------------------------------------------------------------
# gate_poles.py  poles and zeros of the gate loop, extracted core
# ---------------------------------------------------------------
# Usage: tools/gate_poles.py RUN_FOLDER
#
# RUN_FOLDER is one point of the gate_loop bench from `signoff sim`
# (it holds run.sp and cells.spice, with ldo_core extracted). The deck is
# rerun at its trimmed codes with a control block of its own, which reads
# the operating point of the extracted devices by their nets and the two
# first-order transfers of the loop broken at C_F's plate:
#   d pole     (g_m3 + g_ds at d) / (2 pi (C_F + C_d))
#   R_Z zero   phase of (v(ZC)-v(PG))/(v(a)-v(PG)) at -45 degrees
#   PG pole    g_m5 / (2 pi C_PG), C_PG without C_X
#   a pole     1 / (2 pi R_Z C_a), R_Z from the zero and C_C
#   C_X loop   C_X / (C_X + C_PG) g_m,pass / (2 pi C_L), the crossover of
#              the local loop that C_X closes around the pass device
# The gate loop's crossover and margin come from the bench itself.

import math
import os
import re
import subprocess
import sys

LOAD = 100.3e-12     # C_L and the bench's wire estimate at VOUT
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


# ---------------------------------------------------------------
# Extracted devices by their nets
# ---------------------------------------------------------------

def core_devices(cells):
    inside, devices = False, []
    for line in cells.splitlines():
        if line.startswith(".subckt ldo_core "):
            inside = True
        elif inside and line.startswith(".ends"):
            break
        elif inside and re.search(r"\bsg13_hv_[np]mos\b", line):
            words = line.split()
            devices.append(dict(name=words[0].lower(), d=words[1], g=words[2], s=words[3],
                                kind="nsg13_hv_pmos" if "pmos" in words[5] else "nsg13_hv_nmos"))
    return devices


def wire_caps(cells, net):
    total = 0.0
    for line in cells.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("Cw") and net in words[1:3]:
            total += float(words[3])
    return total


def unit_count(cells, top, bottom):
    return sum(1 for line in cells.splitlines()
               if re.match(rf"^X\S+ {top} {bottom} cap_cmim l=7u w=7u", line))


def pass_capacitance(cells, unit):
    total = 0.0
    for line in cells.splitlines():
        match = re.match(r"^X\S+ PG VOUT cap_cmim w=(\S+)u l=(\S+)u", line)
        if match:
            total += float(match.group(1)) * float(match.group(2)) * unit
    return total


def op_value(device, quantity):
    return f"@n.xdut.xcore.{device['name']}.{device['kind']}[{quantity}]"


def total(devices, quantities):
    terms = [op_value(d, q) for d in devices for q in quantities]
    return " + ".join(terms) if terms else "0"


# ---------------------------------------------------------------
# Deck
# ---------------------------------------------------------------

def deck(run, cells):
    text = open(os.path.join(run, "run.sp")).read()
    start = text.index(".control")
    codes = dict(re.findall(r"^trim_(cb|out)_code = (\d+)", open(os.path.join(run, "run.log")).read(), re.M))
    if set(codes) != {"cb", "out"}:
        fail("the run log holds no trimmed codes")

    devices = core_devices(cells)
    m5 = [d for d in devices if d["g"] == "a" and "PG" in (d["d"], d["s"]) and "pmos" in d["kind"]]
    m3 = [d for d in devices if d["g"] == "d" and "d" in (d["d"], d["s"]) and "pmos" in d["kind"]]
    gate_a = [d for d in devices if d["g"] == "a"]
    drain_a = [d for d in devices if "a" in (d["d"], d["s"])]
    drain_pg = [d for d in devices if "PG" in (d["d"], d["s"])]
    gate_d = [d for d in devices if d["g"] == "d"]
    drain_d = [d for d in devices if "d" in (d["d"], d["s"])]
    if not m5 or not m3:
        fail("no second-stage or mirror-diode device found in the extracted core")

    control = f"""
.control
alterparam cb_code={codes['cb']}
alterparam out_code={codes['out']}
reset
op
let pole_gm5 = {total(m5, ['gm'])}
let pole_gm3 = {total(m3, ['gm'])}
let pole_ca  = {total(gate_a, ['cgg', 'cgsol', 'cgdol'])} + {total(drain_a, ['cjd', 'cgdol'])}
let pole_gd  = {total(drain_d, ['gds'])}
let pole_cd  = {total(gate_d, ['cgg', 'cgsol', 'cgdol'])} + {total(drain_d, ['cjd', 'cgdol'])}
let pole_cpg = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgg] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgsol] + @n.xdut.xpass.xmp.nsg13_hv_pmos[cgdol] + {total(drain_pg, ['cjd', 'cgdol'])}
let pole_gmp = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]
echo "pole_gmp = $&pole_gmp"
echo "pole_gm5 = $&pole_gm5"
echo "pole_gm3 = $&pole_gm3"
echo "pole_ca = $&pole_ca"
echo "pole_cpg = $&pole_cpg"
echo "pole_gd = $&pole_gd"
echo "pole_cd = $&pole_cd"
alterparam supply_ac=0
alterparam inj_v=1
reset
ac dec 100 10k 1g
let pole_hz = (v(xdut.xcore.xstage2_zc) - v(xdut.pg))/(v(xdut.xcore.a) - v(xdut.pg))
let pole_pz = 180/pi*cph(pole_hz)
meas ac pole_fz when pole_pz=-45 fall=1
echo "pole_fz = $&pole_fz"
.endc
.end
"""
    return text[:start] + control, wire_caps(cells, "a"), wire_caps(cells, "PG"), wire_caps(cells, "d")


def carea(run):
    text = open(os.path.join(run, "run.sp")).read()
    match = re.search(r"cornerCAP\.lib\s+(\S+)", text)
    if not match:
        fail("no capacitor corner in run.sp")
    lib = open(os.path.join(KIT, "cornerCAP.lib")).read()
    section = re.search(rf"\.lib {match.group(1)}\s(.*?)\.endl", lib, re.S | re.I)
    value = re.search(r"\.param cap_carea\s*=\s*(\S+)", section.group(1)) if section else None
    if not value:
        fail(f"no cap_carea in section {match.group(1)}")
    return float(eval(value.group(1).replace("E", "e"), {}))


# ---------------------------------------------------------------
# Run
# ---------------------------------------------------------------

def main():
    if len(sys.argv) != 2:
        fail("usage: gate_poles.py RUN_FOLDER")
    run = sys.argv[1]
    cells = open(os.path.join(run, "cells.spice")).read()
    text, wire_a, wire_pg, wire_d = deck(run, cells)
    with open(os.path.join(run, "poles.sp"), "w") as handle:
        handle.write(text)
    # signoff keeps the run's ngspice settings two levels up
    init = os.path.join(run, "..", "..", "..", "spice", ".spiceinit")
    if not os.path.exists(init):
        fail("no .spiceinit beside the run")
    with open(init) as source, open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(source.read())
    result = subprocess.run(["ngspice", "-b", "poles.sp"], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "poles.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = dict((k, float(v)) for k, v in re.findall(r"^(pole_\w+) = (\S+)$", result.stdout, re.M)
                  if re.match(r"^[-+0-9.eE]+$", v))
    needed = ["pole_gmp", "pole_gm5", "pole_gm3", "pole_ca", "pole_cpg", "pole_gd", "pole_cd", "pole_fz"]
    if result.returncode != 0 or any(k not in values for k in needed):
        fail("ngspice gave no value for " + ", ".join(k for k in needed if k not in values))

    unit = carea(run) * 7 * 7
    cc = unit_count(cells, "xstage2_zc", "PG") * unit
    cf = unit_count(cells, "d", "VOUT_CF") * unit
    if cc <= 0 or cf <= 0:
        fail("no C_C or C_F units found")
    cx = pass_capacitance(cells, carea(run))
    fx = cx / (cx + values["pole_cpg"] + wire_pg) * values["pole_gmp"] / (2 * math.pi * LOAD)
    fd = (values["pole_gm3"] + values["pole_gd"]) / (2 * math.pi * (cf + values["pole_cd"] + wire_d))
    rz = 1 / (2 * math.pi * values["pole_fz"] * cc)
    ca = values["pole_ca"] + wire_a
    cpg = values["pole_cpg"] + wire_pg
    fpg = values["pole_gm5"] / (2 * math.pi * cpg)
    fa = 1 / (2 * math.pi * rz * ca)
    print(f"d pole       {fd / 1e6:8.2f} MHz   g_m3 {values['pole_gm3'] * 1e6:6.1f} uS, C_F {cf * 1e12:5.2f} pF")
    print(f"R_Z zero     {values['pole_fz'] / 1e6:8.2f} MHz   R_Z {rz / 1e3:6.1f} kOhm, C_C {cc * 1e12:5.2f} pF")
    print(f"PG pole      {fpg / 1e6:8.2f} MHz   g_m5 {values['pole_gm5'] * 1e3:6.3f} mS, C_PG {cpg * 1e12:5.2f} pF")
    print(f"node-a pole  {fa / 1e6:8.2f} MHz   C_a {ca * 1e15:6.1f} fF")
    print(f"output pole  {values['pole_gmp'] / (2 * math.pi * LOAD) / 1e6:8.2f} MHz   g_m,pass {values['pole_gmp'] * 1e3:6.1f} mS")
    print(f"C_X loop     {fx / 1e6:8.2f} MHz   C_X {cx * 1e12:5.2f} pF")


if __name__ == "__main__":
    main()
