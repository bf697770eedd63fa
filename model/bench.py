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
OMEGA   = 2 * math.pi * FREQ
ILOAD   = 20e-3
ILOW    = 1e-3

# nets of the extracted core that the model names
CORE_NETS = {"d": "d", "a": "a", "zc": "xstage2_zc"}
HELD      = ["d", "a", "zc", "pg", "vout"]
DRIVES    = ["vin", "vin_cb", "tap"] + HELD
DRIVES_LOW = ["tap", "d", "a", "pg"]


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
    if "Transient op started" in log:
        fail(f"{name}.sp reached its operating point by the transient fallback, see {name}.log")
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


def show(name, expression):
    # a let that fails keeps the old value, so the sentinel goes first
    return f'let bench_value = 1e99\nlet bench_value = {expression}\necho "{name} = $&bench_value"'


# ---------------------------------------------------------------
# Regulator with the extracted core: trim, rejection, levels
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


# The held core must meet these levels to a few microvolts, finer than
# echo prints, so they are printed to ten digits.
def levels(tag):
    nodes = {"vin": "v(vin)", "tap": "v(xdut.tap)", "vout": "v(vout)", "pg": "v(xdut.pg)"}
    nodes.update({name: f"v(xdut.xcore.{net})" for name, net in CORE_NETS.items()})
    return "\n".join(f"let level_{name}_{tag} = {expression}\nprint level_{name}_{tag}"
                     for name, expression in nodes.items())


def transistor_run():
    text = f"""model_transistors  trim, 100 kHz rejection and levels, extracted core
.include {HEADER}
.include {NETLIST}
{top("ldo_core")}
.include {BENCH}/trim.inc
.include {BENCH}/op_check.inc

.control
* full mode, 20 mA
op
{show("transistor_vout_v", "v(vout)")}
{levels("full")}
{show("gmp", "@n.xdut.xpass.xmp.nsg13_hv_pmos[gm]")}
{show("gdsp", "@n.xdut.xpass.xmp.nsg13_hv_pmos[gds]")}
{show("iop", "@n.xdut.xpass.xmp.nsg13_hv_pmos[ids]")}
destroy all
ac lin 1 {FREQ} {FREQ}
{show("transistor_psr_db", "db(v(vout)/v(vin))")}

* low-power mode, 1 mA
alterparam mode=0
alterparam iload={ILOW}
reset
destroy all
op
{levels("low")}
.endc
.end
"""
    return ngspice("transistors", text)


# ---------------------------------------------------------------
# Extracted core with the model's nodes held
# ---------------------------------------------------------------
# The core is run alone, with VIN, TAP, PG, VOUT and its inner nodes d,
# a and zc held by sources at the regulator's levels, so that it sits at
# the regulator's operating point. The control pins are driven from the
# bench's source, above the VIN node by the 1 Ohm drop, as in the
# regulator; at VIN they would leave the EN clamps leaking into PG. Driving one source at a time at
# 100 kHz gives the current that the core delivers into every held node
# per volt, the admittances from which the model's block parameters
# follow. The bank's plates (VIN_CB) are driven apart from VIN, so that
# the injector's current is read on its own.

def subckt(name):
    with open(NETLIST) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        fail(f"no {name} in {NETLIST}")
    return match.group(1), match.group(2)


def core_subckt():
    pins, body = subckt("ldo_core")
    for net in CORE_NETS.values():
        if not re.search(rf"\s{net}\s", body):
            fail(f"the extracted core has no net {net}")
    devices = [line.split() for line in body.splitlines()
               if line[:1].upper() == "X" and re.search(r"sg13_hv_[np]mos", line)]
    ports = pins + " " + " ".join(CORE_NETS.values())
    return f".subckt ldo_core_held {ports}{body}.ends ldo_core_held\n", devices


def device_sum(devices, quantity, select):
    # Extraction may list either end of a channel first, so currents are
    # summed by magnitude.
    terms = [f"abs(@n.xdut.xcore.{words[0].lower()}.n{words[5].lower()}[{quantity}])"
             for words in devices if select(words)]
    if not terms:
        fail(f"no device of the extracted core for {quantity}")
    return " + ".join(terms)


def held_nodeset():
    # the held nodes take their levels from their sources
    with open(os.path.join(BENCH, "core_nodeset.inc")) as handle:
        lines = [line for line in handle
                 if not re.match(r"\.nodeset v\(xdut\.(pg|xcore\.a|xcore\.d)\)=", line)]
    return "".join(lines)


def columns(drives, tag):
    runs = []
    for drive in drives:
        lines = [f"alter vhold_{name} acmag = {1 if name == drive else 0}" for name in ["vin", "vin_cb"] + ["tap"] + HELD]
        lines.append(f"ac lin 1 {FREQ} {FREQ}")
        for node in HELD:
            lines.append(show(f"y_{tag}_{drive}_{node}_re", f"real(i(vhold_{node}))"))
            lines.append(show(f"y_{tag}_{drive}_{node}_im", f"imag(i(vhold_{node}))"))
        runs.append("\n".join(lines))
    return "\n\n".join(runs)


def residuals(tag):
    return "\n".join(show(f"hold_current_{tag}_{node}", f"abs(i(vhold_{node}))") for node in HELD)


def core_run(levels_found, cb_code, out_code):
    subckt, devices = core_subckt()
    fb_gate = lambda words: words[2].lower() in ("fb", "ref") and words[5] == "sg13_hv_nmos"
    sink_s2 = lambda words: (words[2].lower() == "ib_s2" and words[5] == "sg13_hv_nmos"
                             and "pg" in (words[1].lower(), words[3].lower()))
    holds = "\n".join(f".param hold_{name}={levels_found[f'level_{name}_full']:.10g}"
                      for name in ["vin", "tap"] + HELD)
    lows = "\n".join(f"alterparam hold_{name}={levels_found[f'level_{name}_low']:.10g}"
                     for name in ["vin", "tap"] + HELD)
    text = f"""model_core  extracted core with the model's nodes held
.include {HEADER}
.include {NETLIST}
{subckt}
.param vdd={VDD} mode=1 trimming=0 iload={ILOAD}
.param cb_code={cb_code} out_code={out_code}
.param vin_dc={VDD} mode_bit={{mode}} load_dc={{iload}}
{holds}

.subckt core_holder VIN VIN_CB REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG D A ZC
xcore    VIN 0 VIN_CB REF EN MODE TRIM_CB2 TRIM_CB1 TRIM_CB0 TAP VOUT PG D A ZC  ldo_core_held
.ends core_holder

xdut     vin vin_cb ref en mode tcb2 tcb1 tcb0 tap vout pg d a zc  core_holder
Vhold_vin    vin 0     dc {{hold_vin}} ac 0
Vhold_vin_cb vin_cb 0  dc {{hold_vin}} ac 0
Vhold_tap    tap 0     dc {{hold_tap}} ac 0
Vhold_vout   vout 0    dc {{hold_vout}} ac 0
Vhold_pg     pg 0      dc {{hold_pg}} ac 0
Vhold_d      d 0       dc {{hold_d}} ac 0
Vhold_a      a 0       dc {{hold_a}} ac 0
Vhold_zc     zc 0      dc {{hold_zc}} ac 0
Vref     ref_src 0        1.0
Rref     ref_src ref      10k
Ven      en_src 0         {{vdd}}
Ren      en_src en        1k
Vmode    mode_src 0       {{mode*vdd}}
Rmode    mode_src mode    1k
Vpins    pin_supply 0     {{vdd}}
.include {BENCH}/trim_pins.inc
{held_nodeset()}

.control
* full mode, 20 mA
op
{residuals("full")}
{show("itail_full", device_sum(devices, "ids", fb_gate))}
{show("is2_full", device_sum(devices, "ids", sink_s2))}
{columns(DRIVES, "full")}

* low-power mode, 1 mA
alterparam mode=0
alterparam iload={ILOW}
{lows}
reset
op
{residuals("low")}
{show("itail_low", device_sum(devices, "ids", fb_gate))}
{show("is2_low", device_sum(devices, "ids", sink_s2))}
{columns(DRIVES_LOW, "low")}
.endc
.end
"""
    return ngspice("core", text)


# ---------------------------------------------------------------
# Pass device, bank and divider alone
# ---------------------------------------------------------------
# These three are not drawn yet and are probed from their schematics.

# C_X of the pass stage on its own, so that the model holds it apart
# from the device's C_gd
def pass_capacitors():
    pins, body = subckt("ldo_pass")
    units = [line for line in body.splitlines() if re.search(r"\scap_cmim\s", line)]
    if not units:
        fail("ldo_pass has no C_X units")
    return "\n".join([f".subckt ldo_pass_cx {pins.strip()}"] + units + [".ends ldo_pass_cx"])


def probe_run(vin, pass_vg, vout):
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

    text = f"""model_probes  pass device, bank and divider alone
.include {HEADER}
.include {LEAVES}/ldo_cbank.spice
.include {NETLIST}
.option method=gear reltol=1e-4 rshunt=1e12

* pass device at the regulator's supply, gate and output levels
Vpp_in   pp_in 0   {vin}
Vpp_g    pp_g 0    dc {pass_vg} ac 0
Vpp_out  pp_out 0  dc {vout} ac 0
xpp      pp_in pp_g pp_out ldo_pass

* C_X alone, at the same levels
{pass_capacitors()}
Vpx_g    px_g 0    dc {pass_vg} ac 0
Vpx_out  px_out 0  dc {vout} ac 0
xpx      pp_in px_g px_out ldo_pass_cx

* bank of each code, plates on one source, CGS held
Vcbp_in  vcbp_in 0 dc {vin} ac 1
Vcbp_hi  vcbp_hi 0 {vin}
{chr(10).join(banks)}

* divider of each code
Vdp_hi   vdp_hi 0  {vin}
Vdp_out  vdp_out 0 {vout}
{chr(10).join(dividers)}

.control
let bench_omega = 2*pi*{FREQ}
op
{ratios}

* gate capacitance, then gate-drain capacitance
alter vpp_g acmag = 1
alter vpx_g acmag = 1
ac lin 1 {FREQ} {FREQ}
{show("pass_cgg", "-imag(i(vpp_g))/bench_omega")}
{show("pass_cx", "imag(i(vpx_out))/bench_omega")}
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
    return ngspice("probes", text)


# ---------------------------------------------------------------
# Pass device current law from two currents
# ---------------------------------------------------------------

def pass_law(vin, iop):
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
    vsg_high = vin - gate_at(high)
    vsg_low = vin - gate_at(low)
    slope = (math.sqrt(high) - math.sqrt(low)) / (vsg_high - vsg_low)
    kp = 2 * slope ** 2
    vtp = vsg_high - math.sqrt(high) / slope
    return kp, vtp


# ---------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------
# into(drive, node) is the current that the core delivers into a held
# node per volt at the driven source, so a capacitance between two held
# nodes reads +j omega c. The couplings are kept in both directions,
# because the MOS transcapacitances are not reciprocal.

INNER = ["d", "a", "zc", "pg", "vout"]
NAMED = [("d", "vout"), ("zc", "pg")]


def parameters(values, cb_code):
    get = lambda name: need(values, name)[0]

    def into(drive, node, tag="full"):
        return complex(get(f"y_{tag}_{drive}_{node}_re"), get(f"y_{tag}_{drive}_{node}_im"))

    def coupling(first, second):
        return into(second, first).imag / OMEGA

    def mutual(first, second):
        return (coupling(first, second) + coupling(second, first)) / 2

    def own(node):
        return -into(node, node).imag / OMEGA

    table = []
    def put(name, value, source):
        table.append((name, value, source))

    core = "extracted core, nodes held"
    put("vref", 1.0, "REF source of the bench")
    for code in range(16):
        put(f"divider_ratio_{code}", get(f"divider_ratio_{code}"), "schematic, DC run of ldo_divider")
    for code in range(8):
        put(f"cb_{code}", get(f"cb_{code}"), "schematic, AC run of ldo_cbank, CGS held")

    # injector: current into a per volt on the bank's plates is
    # -N j omega C_B / (1 + j omega tau) at the trimmed code
    injector = into("vin_cb", "a")
    inverse = -1j * OMEGA * get(f"cb_{cb_code}") / injector
    gain = 1 / inverse.real
    source = f"{core}, current into a per volt on VIN_CB at 100 kHz, C_B code {cb_code}"
    put("injector_gain", gain, source)
    put("injector_tau", inverse.imag * gain / OMEGA, source)

    # compensation
    rz = 2 / (into("a", "zc").real + into("zc", "a").real)
    put("cf", mutual("d", "vout"), f"{core}, d to VOUT_CF")
    put("cc", mutual("zc", "pg"), f"{core}, zc to PG")
    put("rz", rz, f"{core}, zc to a")
    put("cout", 100.3e-12, "bench load and VOUT wire estimate")

    # error amplifier and second stage
    for tag, where in (("full", "20 mA, full mode"), ("low", "1 mA, low-power mode")):
        source = f"{core}, {where}"
        put(f"gm1_{tag}", (into("tap", "d", tag) - into("tap", "a", tag)).real, source + ", TAP to d less TAP to a")
        put(f"ro1_{tag}", 1 / (-into("a", "a", tag).real - 1 / rz), source + ", a less R_Z")
        put(f"gmd_{tag}", -into("d", "d", tag).real, source + ", d")
        put(f"gmm_{tag}", -into("d", "a", tag).real, source + ", d to a")
        put(f"gtail_{tag}", into("a", "d", tag).real, source + ", a to d")
        put(f"itail_{tag}", get(f"itail_{tag}"), source + ", input pair current")
        put(f"gm2_{tag}", -into("a", "pg", tag).real, source + ", a to PG")
        put(f"ro2_{tag}", -1 / into("pg", "pg", tag).real, source + ", PG")
        put(f"is2_{tag}", get(f"is2_{tag}"), source + ", second-stage sink current")

    # node capacitances and couplings
    wires = {(first, second): coupling(first, second) for first in INNER for second in INNER
             if first != second and (first, second) not in NAMED and (second, first) not in NAMED}
    named = {pair: mutual(*pair) for pair in NAMED}
    def rest(node):
        return (own(node) - sum(value for (first, _), value in wires.items() if first == node)
                - sum(value for pair, value in named.items() if node in pair))
    supply = {node: into("vin", node) + (into("vin_cb", node) if node != "a" else 0)
              for node in HELD}
    cd, ca = rest("d"), rest("a")
    put("cd", cd, f"{core}, d less its couplings, taken to VIN")
    put("ca", ca, f"{core}, a less its couplings, taken to VIN")
    for (first, second), value in wires.items():
        put(f"c_{first}_{second}", value, f"{core}, charge on {first} per volt on {second}")
    put("c_zc_vin", supply["zc"].imag / OMEGA, f"{core}, VIN to zc")
    put("c_zc_vss", rest("zc") - supply["zc"].imag / OMEGA, f"{core}, zc less its couplings and VIN")
    put("c_pg_vss", rest("pg"), f"{core}, PG less its couplings")
    put("c_vout_vin", supply["vout"].imag / OMEGA, f"{core}, VIN to VOUT_CF")
    put("c_vout_vss", rest("vout") - supply["vout"].imag / OMEGA, f"{core}, VOUT_CF less its couplings and VIN")

    # supply current of the sinks: what VIN drives into each held node
    # beyond the named elements that end on VIN
    gmd, gmm, gtail = -into("d", "d").real, -into("d", "a").real, into("a", "d").real
    ro1 = 1 / (-into("a", "a").real - 1 / rz)
    gm2, ro2 = -into("a", "pg").real, -1 / into("pg", "pg").real
    put("sink_vin_d", gmd - gtail - supply["d"].real, f"{core}, VIN to d")
    put("sink_vin_cap_d", cd - supply["d"].imag / OMEGA, f"{core}, VIN to d")
    put("sink_vin_a", gmm + 1 / ro1 - supply["a"].real, f"{core}, VIN to a")
    put("sink_vin_cap_a", ca - supply["a"].imag / OMEGA, f"{core}, VIN to a")
    put("sink_vin_pg", gm2 + 1 / ro2 - supply["pg"].real, f"{core}, VIN to PG")
    put("sink_vin_cap_pg", -supply["pg"].imag / OMEGA, f"{core}, VIN to PG")
    put("# vin_zc_real", supply["zc"].real, f"{core}, in-phase current of VIN into zc, left out")
    put("# vin_vout_real", supply["vout"].real, f"{core}, in-phase current of VIN into VOUT_CF, left out")

    # pass device
    source = "schematic, pass device in the regulator, 20 mA"
    put("gmp", get("gmp"), source)
    put("gdsp", get("gdsp"), source)
    cgd, cx = get("pass_cgd"), get("pass_cx")
    put("cgs", get("pass_cgg") - cgd, "schematic, AC run of the pass device at its 20 mA bias")
    put("cgd", cgd - cx, "schematic, AC run of the pass device at its 20 mA bias, less C_X")
    put("cx", cx, "schematic, AC run of the pass stage's MIM units alone")
    kp, vtp = pass_law(get("level_vin_full"), get("iop"))
    put("kp", kp, "schematic, pass device DC sweep, 0.9 and 1.1 times iop")
    put("vtp", vtp, "schematic, pass device DC sweep, 0.9 and 1.1 times iop")
    put("iop", get("iop"), source)
    return table


def write_parameters(table, path):
    with open(path, "w") as handle:
        handle.write(f"# model parameters, corner {os.environ.get('SIGNOFF_CORNER', '')}, VIN {VDD} V\n")
        for name, value, source in table:
            handle.write(f"{name:<20} {value:.6e}   # {source}\n")


# ---------------------------------------------------------------
# Model run
# ---------------------------------------------------------------

def model_run(params, vin, cb_code, out_code):
    binary = os.path.join(OUT, "psr_run")
    compile_step = subprocess.run(["iverilog", "-g2012", "-o", binary, "model/ldo.sv", "model/psr_run.sv"],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        print(compile_step.stdout + compile_step.stderr)
        fail("iverilog did not compile the model")
    run = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+vin={vin:.6f}", f"+iload={ILOAD}",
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
need(transistors, *[f"level_{name}_{tag}" for name in ["vin", "tap"] + HELD for tag in ("full", "low")])

values = dict(transistors)
values.update(core_run(transistors, cb_code, out_code))
# The core must carry no DC current into a held node, or it does not sit
# at the regulator's operating point.
for tag in ("full", "low"):
    for node in HELD:
        current = need(values, f"hold_current_{tag}_{node}")[0]
        if current > 10e-9:
            fail(f"the held core draws {current:.3g} A at {node}, {tag}, off the regulator's point")
vin_node = values["level_vin_full"]
values.update(probe_run(vin_node, values["level_pg_full"], transistor_vout))
table = parameters(values, cb_code)
params = os.path.join(OUT, "model_params.txt")
write_parameters(table, params)

model_psr, model_vout = model_run(params, vin_node, cb_code, out_code)

print(f"# codes from the trim on the extracted core: C_B {cb_code}, output {out_code}")
for name, value, source in table:
    print(f"# parameter {name:<18} {value:.6e}  ({source})")
print(f"# model_psr_db, model_vout_v: the model with the parameters above, at VIN {vin_node:.4f} V")
print(f"# transistor_psr_db, transistor_vout_v: the whole regulator, extracted core")
print(f"model_psr_db = {model_psr:.4f}")
print(f"model_vout_v = {model_vout:.5f}")
print(f"transistor_psr_db = {transistor_psr:.4f}")
print(f"transistor_vout_v = {transistor_vout:.5f}")
print(f"psr_error_db = {abs(model_psr - transistor_psr):.4f}")
