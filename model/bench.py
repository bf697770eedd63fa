#!/usr/bin/env python3
# ---------------------------------------------------------------
# bench.py  model against transistors, 100 kHz supply rejection
# ---------------------------------------------------------------

import math
import os
import re
import subprocess
import sys

ROOT    = os.getcwd()
OUT     = os.environ["SIGNOFF_DIR"]
HEADER  = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD     = float(os.environ["SIGNOFF_VDD"])
LEAVES  = os.path.join(ROOT, "build", "netlist")
BENCH   = os.path.join(ROOT, "bench")
FREQ    = 100e3
ILOAD   = 20e-3
ILOW    = 1e-3


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


# ---------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------

def spiceinit():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    # same fallback as the benches, long enough for the soft-start capacitor
    lines.append("optran 1 1 1 100n 100u 0")
    with open(os.path.join(OUT, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(name, text):
    deck = os.path.join(OUT, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", deck], cwd=OUT, capture_output=True, text=True)
    # the kit's resistor model repeats a vmax warning at every Newton step
    # of the divider probes, tens of MB a run, so those lines are dropped
    log = "".join(line for line in (result.stdout + result.stderr).splitlines(True)
                  if not line.startswith("OSDI(debug)"))
    with open(os.path.join(OUT, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^(Error|.*simulation\(s\) aborted)", log, re.M):
        fail(f"ngspice stopped in {name}.sp, see {name}.log")
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, *names):
    for name in names:
        if name not in values or not math.isfinite(values[name]) or abs(values[name]) > 1e98:
            fail(f"no value for {name}")
    return [values[name] for name in names]


# ---------------------------------------------------------------
# Regulator top level shared by both decks
# ---------------------------------------------------------------

def top(core):
    return f"""
.param vdd={VDD}
.option method=gear reltol=1e-4 rshunt=1e12
.param mode=1 iload={ILOAD}
.param trimming=0 cb_code=4 out_code=8 trim_iload=20m
.param vin_dc={{trimming>0.5?1.8:vdd}}
.param mode_bit={{trimming>0.5?1:mode}}
.param load_dc={{trimming>0.5?trim_iload:iload}}

.subckt regulator VIN VSS VOUT REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0
+                 TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0
xcore    VIN VSS VIN REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG  {core}
xpass    VIN PG VOUT                                                 ldo_pass
xdiv     VIN VSS VOUT TAP TRIM_OUT3 TRIM_OUT2 TRIM_OUT1 TRIM_OUT0    ldo_divider
xwpg     PG   VSS cparasitic c=200f
xwvout   VOUT VSS cparasitic c=300f
xwtap    TAP  VSS cparasitic c=10f
.ends regulator

Vin      vin_src 0        dc {{vin_dc}} ac 1
Rvin     vin_src vin      1
Vref     ref_src 0        1.0
Rref     ref_src ref      10k
Ven      en_src 0         {{vin_dc}}
Ren      en_src en        1k
Vmode    mode_src 0       {{mode_bit*vin_dc}}
Rmode    mode_src mode    1k
Vpins    pin_supply 0     {{vin_dc}}
.include {BENCH}/trim_pins.inc

xdut     vin 0 vout ref en mode tcb2 tcb1 tcb0 to3 to2 to1 to0  regulator
CL       vout 0           100p
Bload    vout 0           I={{load_dc}}*(1-exp(-max(v(vout),0)/0.05))

.param vout_guess=1.2
.nodeset v(vout)={{vout_guess}} v(xdut.tap)={{vout_guess/1.2}} v(xdut.xcore.fb)={{vout_guess/1.2}}
.include {BENCH}/divider_nodeset.inc
.include {BENCH}/core_nodeset.inc
"""


# ---------------------------------------------------------------
# Transistor regulator, extracted core: trim and rejection
# ---------------------------------------------------------------

def transistor_run():
    text = f"""model_transistors  trim and 100 kHz rejection, extracted core
.include {HEADER}
.include {NETLIST}
{top("ldo_core")}
.include {BENCH}/trim.inc
.include {BENCH}/op_check.inc

.control
op
let bench_vout = v(vout)
echo "transistor_vout_v = $&bench_vout"
destroy all
ac lin 1 {FREQ} {FREQ}
let bench_psr = db(v(vout)/v(vin))
echo "transistor_psr_db = $&bench_psr"
.endc
.end
"""
    return ngspice("transistors", text)


# ---------------------------------------------------------------
# Block runs, leaf schematics
# ---------------------------------------------------------------
# The leaves are biased inside a regulator made of their schematics, so
# every block sits at the row's operating point and drives its own next
# stage. Sense sources in the bank and injector branches give the
# injector's current into node a. A second deck holds lone probes for the
# pass device's current law and capacitances, C_B of each code, the
# divider ratios and the capacitor and resistor units.

def leaf_line(cell, prefix):
    path = os.path.join(LEAVES, cell + ".spice")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.upper().startswith(prefix)]
    return lines


def unit_size(lines):
    sizes = {tuple(word for word in line if word.startswith(("w=", "l="))) for line in lines}
    if len(sizes) != 1:
        fail(f"units of unequal size: {sizes}")
    return " ".join(sizes.pop())


def device(path, name):
    kind = "nsg13_hv_pmos" if name.startswith("p:") else "nsg13_hv_nmos"
    return f"@n.xdut.xcore.{path}.{name[2:]}.{kind}"


OTA_A   = ["p:xm4", "n:xm2", "n:xmx2a", "n:xmx2b"]
INJ_A   = ["p:xmpo", "n:xmno1", "n:xmno2", "n:xmno3", "n:xmno4"]
OTA_D   = ["p:xm3", "n:xm1", "n:xmx1a", "n:xmx1b"]
STAGE_PG = ["p:xm5", "n:xm6", "p:xmpu"]


def show(name, expression):
    # a let that fails keeps the old value, so the sentinel goes first
    return f'let bench_value = 1e99\nlet bench_value = {expression}\necho "{name} = $&bench_value"'


def operating_point_lines(tag):
    lines = []
    def tagged(name, expression):
        lines.append(show(f"{name}_{tag}", expression))


    tagged("gm1", device("xota", "n:xm2") + "[gm]")
    tagged("itail", device("xota", "n:xmt") + "[ids]")
    tagged("gm2", device("xstage2", "p:xm5") + "[gm]")
    tagged("is2", device("xstage2", "n:xm6") + "[ids]")
    tagged("gm3", device("xota", "p:xm3") + "[gm]")
    drains_a = [("xota", name) for name in OTA_A] + [("xinj", name) for name in INJ_A] + [("xstage2", "p:xmpa")]
    drains_d = [("xota", name) for name in OTA_D] + [("xstage2", "p:xmpd")]
    for group, devices in (("gds_a", drains_a), ("gds_d", drains_d),
                           ("gds_pg", [("xstage2", name) for name in STAGE_PG])):
        tagged(group, " + ".join(device(path, name) + "[gds]" for path, name in devices))
    def gate(path, name):
        base = device(path, name)
        return f"{base}[cgg] + {base}[cgsol] + {base}[cgdol]"
    def drain(path, name):
        base = device(path, name)
        return f"{base}[cjd] + {base}[cgdol]"
    tagged("ca", " + ".join([gate("xstage2", "p:xm5")] + [drain(path, name) for path, name in drains_a]))
    tagged("cd", " + ".join([gate("xota", "p:xm3"), gate("xota", "p:xm4")]
                          + [drain(path, name) for path, name in drains_d]))
    return "\n".join(lines)


def block_run(cb_code, out_code):
    leaves = "\n".join(f".include {LEAVES}/{cell}.spice" for cell in
                       ("ldo_bias", "ldo_softstart", "ldo_ota", "ldo_stage2", "ldo_injector",
                        "ldo_cbank", "ldo_divider", "ldo_pass"))
    text = f"""model_blocks  operating points of the leaf schematics
.include {HEADER}
{leaves}
* the header names the extracted core's nets, these leaves keep theirs
.include {BENCH}/core_schematic.inc

.subckt core_probe VIN VSS VIN_CB REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG
xbias    VIN VSS EN MODE RDY IB_OTA IB_S2 IB_INJ IB_CG IB_BST NR  ldo_bias
xss      VIN VSS TAP REF FB RDY                            ldo_softstart
xota     VIN VSS REF FB A D IB_OTA IB_BST TAIL             ldo_ota
xstage2  VIN VSS A D PG VOUT RDY IB_S2 EN                  ldo_stage2
xinj     VIN VSS CGS_INJ A_INJ IB_INJ IB_CG EN             ldo_injector
xcbank   VIN_CB VSS CGS TRIM_CB2 TRIM_CB1 TRIM_CB0         ldo_cbank
Vsense_bank  CGS   CGS_INJ  0
Vsense_inj   A_INJ A        0
xwfb     FB   VSS cparasitic c=10f
xwa      A    VSS cparasitic c=20f
xwd      D    VSS cparasitic c=20f
xwcgs    CGS  VSS cparasitic c=30f
.ends core_probe
{top("core_probe")}
.param cb_code={cb_code} out_code={out_code}

.control
* full mode, 20 mA
op
{show("schematic_vout_v", "v(vout)")}
{show("pass_vg", "v(xdut.pg)")}
{operating_point_lines("full")}
{show("gmp", "@n.xdut.xpass.xmp.nsg13_hv_pmos[gm]")}
{show("gdsp", "@n.xdut.xpass.xmp.nsg13_hv_pmos[gds]")}
{show("iop", "@n.xdut.xpass.xmp.nsg13_hv_pmos[ids]")}
{show("gm6", device("xstage2", "n:xm6") + "[gm]")}
{show("gds6", device("xstage2", "n:xm6") + "[gds]")}

* injector mirror and rejection at 100 kHz
ac lin 1 {FREQ} {FREQ}
let bench_ratio = i(v.xdut.xcore.vsense_inj)/i(v.xdut.xcore.vsense_bank)
{show("injector_ratio_real", "real(bench_ratio)")}
{show("injector_ratio_imag", "imag(bench_ratio)")}
let bench_admittance = i(v.xdut.xcore.vsense_inj)/v(vin)
{show("injector_admittance_real", "real(bench_admittance)")}
{show("injector_admittance_imag", "imag(bench_admittance)")}
{show("schematic_psr_db", "db(v(vout)/v(vin))")}
{show("sink_bias_ripple", "real(v(xdut.xcore.ib_s2)/v(vin))")}
{show("sink_bias_ripple_imag", "imag(v(xdut.xcore.ib_s2)/v(vin))")}

* low-power mode, 1 mA
alterparam mode=0
alterparam iload={ILOW}
reset
op
{show("schematic_low_vout_v", "v(vout)")}
{operating_point_lines("low")}
.endc
.end
"""
    return ngspice("blocks", text)


def probe_run(pass_vg, vout):
    cf_units = leaf_line("ldo_stage2", "XCF")
    cc_units = leaf_line("ldo_stage2", "XCC")
    rz_line = leaf_line("ldo_stage2", "XRZ")
    if len(rz_line) != 1:
        fail("ldo_stage2 has no single XRZ")
    rz_model = rz_line[0][4]
    rz_size = " ".join(rz_line[0][5:])

    banks = []
    for code in range(8):
        bits = " ".join("vcbp_hi" if code >> bit & 1 else "0" for bit in (2, 1, 0))
        banks.append(f"xcbp{code} vcbp_in 0 cbp{code} {bits} ldo_cbank")
        banks.append(f"Vcbp{code} cbp{code} 0 0.43")
    dividers = []
    for code in range(16):
        bits = " ".join("vdp_hi" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))
        dividers.append(f"xdp{code} vdp_hi 0 vdp_out dp{code} {bits} ldo_divider")
    ratios = "\n".join(show(f"divider_ratio_{code}", f"v(dp{code})/v(vdp_out)") for code in range(16))
    bank_caps = "\n".join(show(f"cb_{code}", f"imag(i(vcbp{code}))/bench_omega") for code in range(8))
    leaves = "\n".join(f".include {LEAVES}/{cell}.spice" for cell in ("ldo_cbank", "ldo_divider", "ldo_pass"))

    text = f"""model_probes  pass device, bank, divider and units alone
.include {HEADER}
{leaves}
.option method=gear reltol=1e-4 rshunt=1e12

* pass device at the regulator's gate and output levels
Vpp_in   pp_in 0   {VDD}
Vpp_g    pp_g 0    dc {pass_vg} ac 0
Vpp_out  pp_out 0  dc {vout} ac 0
xpp      pp_in pp_g pp_out ldo_pass

* bank of each code, plates on one source, CGS held
Vcbp_in  vcbp_in 0 dc {VDD} ac 1
Vcbp_hi  vcbp_hi 0 {VDD}
{chr(10).join(banks)}

* divider of each code
Vdp_hi   vdp_hi 0  {VDD}
Vdp_out  vdp_out 0 {vout}
{chr(10).join(dividers)}

* capacitor and resistor units
Vcf_unit cf_unit 0 dc 0 ac 1
xcf_unit cf_unit 0 cap_cmim {unit_size(cf_units)}
Vcc_unit cc_unit 0 dc 0 ac 1
xcc_unit cc_unit 0 cap_cmim {unit_size(cc_units)}
Vrz_unit rz_unit 0 0.1
xrz_unit rz_unit 0 0 {rz_model} {rz_size}

.control
let bench_omega = 2*pi*{FREQ}
op
{show("rz_unit_current", "-i(vrz_unit)")}
{ratios}

* gate capacitance, then gate-drain capacitance
alter vpp_g acmag = 1
ac lin 1 {FREQ} {FREQ}
{show("pass_cgg", "-imag(i(vpp_g))/bench_omega")}
{show("cf_unit", "-imag(i(vcf_unit))/bench_omega")}
{show("cc_unit", "-imag(i(vcc_unit))/bench_omega")}
{bank_caps}
alter vpp_g acmag = 0
alter vpp_out acmag = 1
ac lin 1 {FREQ} {FREQ}
{show("pass_cgd", "imag(i(vpp_g))/bench_omega")}

* current law, gate swept about the operating point
dc vpp_g {pass_vg - 0.1:.4f} {pass_vg + 0.1:.4f} 0.001
wrdata {OUT}/pass_sweep.txt -i(vpp_in)
.endc
.end
"""
    values = ngspice("probes", text)
    values["cf_units"] = len(cf_units)
    values["cc_units"] = len(cc_units)
    return values


# ---------------------------------------------------------------
# Pass device current law from two currents
# ---------------------------------------------------------------

def pass_law(iop):
    points = []
    with open(os.path.join(OUT, "pass_sweep.txt")) as handle:
        for line in handle:
            words = line.split()
            try:
                points.append((float(words[0]), float(words[1])))
            except (ValueError, IndexError):
                continue
    points.sort()

    def gate_at(current):
        for (gate_a, current_a), (gate_b, current_b) in zip(points, points[1:]):
            if (current_a - current) * (current_b - current) <= 0 and current_a != current_b:
                return gate_a + (current - current_a) * (gate_b - gate_a) / (current_b - current_a)
        fail(f"pass sweep does not reach {current} A")

    # two currents close to the operating point, so the square law
    # matches the device's slope there
    high, low = 1.1 * iop, 0.9 * iop
    vsg_high = VDD - gate_at(high)
    vsg_low = VDD - gate_at(low)
    slope = (math.sqrt(high) - math.sqrt(low)) / (vsg_high - vsg_low)
    kp = 2 * slope ** 2
    vtp = vsg_high - math.sqrt(high) / slope
    return kp, vtp


# ---------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------

def parameters(blocks, cb_code):
    get = lambda name: need(blocks, name)[0]
    table = []
    def put(name, value, source):
        table.append((name, value, source))

    put("vref", 1.0, "REF source of the bench")
    for code in range(16):
        put(f"divider_ratio_{code}", get(f"divider_ratio_{code}"), "schematic, DC run of ldo_divider")
    for code in range(8):
        put(f"cb_{code}", get(f"cb_{code}"), "schematic, AC run of ldo_cbank, CGS held")
    # current into A per VIN in the regulator, over j omega C_B of the
    # trimmed code, is -N / (1 + j omega tau)
    admittance = complex(get("injector_admittance_real"), get("injector_admittance_imag"))
    inverse = -1j * 2 * math.pi * FREQ * get(f"cb_{cb_code}") / admittance
    gain = 1 / inverse.real
    tau = inverse.imag * gain / (2 * math.pi * FREQ)
    source = f"schematic, injector current into A per VIN at 100 kHz in the regulator, C_B code {cb_code}"
    put("injector_gain", gain, source)
    put("injector_tau", tau, source)
    ratio = complex(get("injector_ratio_real"), get("injector_ratio_imag"))
    put("# mirror_ratio", -ratio.real, "schematic, injector current over bank current, for reference")
    put("cf", blocks["cf_units"] * get("cf_unit"), "schematic, C_F units of ldo_stage2 times one unit's AC run")
    put("cc", blocks["cc_units"] * get("cc_unit"), "schematic, C_C units of ldo_stage2 times one unit's AC run")
    put("rz", 0.1 / get("rz_unit_current"), "schematic, DC run of the R_Z resistor")
    put("cout", 100.3e-12, "bench load and VOUT wire estimate")
    for tag, where in (("full", "20 mA, full mode"), ("low", "1 mA, low-power mode")):
        source = f"schematic, operating point in the regulator, {where}"
        put(f"gm1_{tag}", get(f"gm1_{tag}"), source)
        put(f"ro1_{tag}", 1 / get(f"gds_a_{tag}"), source + ", OTA and injector at A")
    put("ca", get("ca_full"), "schematic, device capacitances at A, 20 mA")
    put("cd", get("cd_full"), "schematic, device capacitances at D, 20 mA")
    for tag, where in (("full", "20 mA, full mode"), ("low", "1 mA, low-power mode")):
        source = f"schematic, operating point in the regulator, {where}"
        put(f"gmd_{tag}", get(f"gm3_{tag}") + get(f"gds_d_{tag}"), source)
        put(f"itail_{tag}", get(f"itail_{tag}"), source)
    for tag, where in (("full", "20 mA, full mode"), ("low", "1 mA, low-power mode")):
        source = f"schematic, operating point in the regulator, {where}"
        put(f"gm2_{tag}", get(f"gm2_{tag}"), source)
        put(f"ro2_{tag}", 1 / get(f"gds_pg_{tag}"), source)
        put(f"is2_{tag}", get(f"is2_{tag}"), source + ", M6 sink current")
    put("sink_vin", get("gm6") * get("sink_bias_ripple") + get("gds6"),
        "schematic, M6 g_m times the ripple of its bias gate per VIN at 100 kHz, plus its g_ds, 20 mA")
    put("sink_vin_cap", get("gm6") * get("sink_bias_ripple_imag") / (2 * math.pi * FREQ),
        "schematic, M6 g_m times the quadrature ripple of its bias gate per VIN, over omega, 100 kHz, 20 mA")
    put("gmp", get("gmp"), "schematic, pass device in the regulator, 20 mA")
    put("gdsp", get("gdsp"), "schematic, pass device in the regulator, 20 mA")
    cgd = get("pass_cgd")
    put("cgs", get("pass_cgg") - cgd, "schematic, AC run of the pass device at its 20 mA bias")
    put("cgd", cgd, "schematic, AC run of the pass device at its 20 mA bias")
    kp, vtp = pass_law(get("iop"))
    put("kp", kp, "schematic, pass device DC sweep, 18 and 22 mA")
    put("vtp", vtp, "schematic, pass device DC sweep, 18 and 22 mA")
    put("iop", get("iop"), "schematic, pass device in the regulator")
    return table


def write_parameters(table, path):
    with open(path, "w") as handle:
        handle.write(f"# model parameters, corner {os.environ.get('SIGNOFF_CORNER', '')}, VIN {VDD} V\n")
        for name, value, source in table:
            handle.write(f"{name:<20} {value:.6e}   # {source}\n")


# ---------------------------------------------------------------
# Model run
# ---------------------------------------------------------------

def model_run(params, cb_code, out_code):
    binary = os.path.join(OUT, "psr_run")
    compile_step = subprocess.run(["iverilog", "-g2012", "-o", binary, "model/ldo.sv", "model/psr_run.sv"],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        print(compile_step.stdout + compile_step.stderr)
        fail("iverilog did not compile the model")
    run = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+vin={VDD}", f"+iload={ILOAD}",
                          "+mode=1", f"+trim_out={out_code}", f"+trim_cb={cb_code}", f"+freq={FREQ:g}"],
                         cwd=OUT, capture_output=True, text=True)
    with open(os.path.join(OUT, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout + run.stderr)
        fail("the model run stopped")
    values = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^(model_\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return need(values, "model_psr_db", "model_vout_v")


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------

spiceinit()

transistors = transistor_run()
cb_code, out_code, transistor_psr, transistor_vout = need(
    transistors, "trim_cb_code", "trim_out_code", "transistor_psr_db", "transistor_vout_v")
cb_code, out_code = int(round(cb_code)), int(round(out_code))

blocks = block_run(cb_code, out_code)
pass_vg, schematic_vout = need(blocks, "pass_vg", "schematic_vout_v")
blocks.update(probe_run(pass_vg, schematic_vout))
table = parameters(blocks, cb_code)
params = os.path.join(OUT, "model_params.txt")
write_parameters(table, params)

model_psr, model_vout = model_run(params, cb_code, out_code)

print(f"# codes from the trim on the extracted core: C_B {cb_code}, output {out_code}")
for name, value, source in table:
    print(f"# parameter {name:<18} {value:.6e}  ({source})")
print(f"# model_psr_db, model_vout_v: the model with the parameters above")
print(f"# transistor_psr_db, transistor_vout_v: the whole regulator, extracted core")
print(f"# schematic_psr_db: the whole regulator, leaf schematics, for reference")
print(f"model_psr_db = {model_psr:.4f}")
print(f"model_vout_v = {model_vout:.5f}")
print(f"transistor_psr_db = {transistor_psr:.4f}")
print(f"transistor_vout_v = {transistor_vout:.5f}")
print(f"schematic_psr_db = {need(blocks, 'schematic_psr_db')[0]:.4f}")
print(f"psr_error_db = {abs(model_psr - transistor_psr):.4f}")
