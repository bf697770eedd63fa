# ---------------------------------------------------------------
# ldo_core.py  layout of the error amplifier, injector, bank and bias
# ---------------------------------------------------------------
# Draws cell ldo_core (ldo_bias, ldo_softstart, ldo_ota, ldo_stage2,
# ldo_injector, ldo_cbank) with the kit's PCells and writes
# build/gds/ldo_core.gds. Run by `make layout`:
#   klayout -zz -r layout/ldo_core.py
#
# Routing scheme: devices stand in rows. Every device pin rises on a
# Metal2 strap to a Metal3 track of its net in the channel above its row.
# A track of a net that leaves its row runs on to a vertical Metal4 line
# of that net in the bus between the two columns of rows. Ports are
# labelled on their bus lines.
#
# The high-impedance nets (HIGH_Z) take the tracks nearest their row,
# each between two VSS tracks, and their bus lines lie between VSS shield
# lines. A few fF from node a or d to a neighbour upsets the cancellation
# of supply ripple, so no two of them, and none of them and VIN, VOUT or
# PG, may run side by side.
#
# The tables below copy the leaf schematics (xschem/*.sch). Nets are the
# leaf's own names; PORTS maps a leaf's pins onto ldo_core's nets as in
# the core's netlist, and every other net is made local to its leaf.
#   MOS       (name, "n" or "p", "d g s b", w, l, ng[, units])
#   resistor  (name, "rppd" or "rhigh", "a b", w, l)
#   MIM       (name, "cmim", "top bottom", w)
# units > 1 draws the device as that many parallel instances NAME.1,
# NAME.2, ... (each w/units, ng/units) so that matched devices interleave.
# A resistor longer than LSEG is drawn as straight series segments.
# A device that no row names goes into the leaf's rows of its kind.
# Devices whose four nets are one net (VSS) are layout dummies.
# To follow a change of the schematics: edit the device's line (w, l, ng);
# add or remove a line for a new or dropped device; change the range of
# the CC, CF, CU or CB lines for another number of units. The rows, the
# unit array with its dummy ring, the tracks and the bus follow.
import math
import os
import pya

LSEG = 25.0        # longest resistor segment (um)
WMAX = 110.0       # widest row before a new row starts (um)

BLOCKS = {}
BLOCKS["bias"] = dict(
    ports={"VIN": "VIN", "VSS": "VSS", "EN": "EN", "MODE": "MODE",
           "RDY": "RDY", "IB_OTA": "IB_OTA", "IB_S2": "IB_S2",
           "IB_INJ": "IB_INJ", "IB_CG": "IB_CG", "IB_BST": "IB_BST",
           "nr": "NR"},
    devices=[
        ("MN1", "n", "n1 n1 VSS VSS", 4, 2, 1),
        ("MN2a", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2b", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2c", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2d", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2e", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2f", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2g", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MN2h", "n", "pb n1 nr VSS", 4, 2, 1),
        ("MP1", "p", "n1 pb VIN VIN", 4, 4, 1),
        ("MP2", "p", "pb pb VIN VIN", 4, 4, 1),
        ("R1", "rppd", "nr VSS", 0.5, 288),
        ("MP3", "p", "enb EN VIN VIN", 0.6, 0.4, 1),
        ("MN3", "n", "enb EN VSS VSS", 0.6, 0.45, 1),
        ("MP4", "p", "pb EN VIN VIN", 0.6, 0.4, 1),
        ("MN4", "n", "n1 enb VSS VSS", 0.6, 0.45, 1),
        ("MP5", "p", "su n1 VIN VIN", 0.3, 40, 1),
        ("MN5", "n", "su n1 VSS VSS", 4, 2, 1),
        ("MN6", "n", "pb su kick VSS", 0.6, 1, 1),
        ("MN7", "n", "kick EN VSS VSS", 0.6, 1, 1),
        ("MP33", "p", "pd EN VIN VIN", 0.6, 0.4, 1),
        ("MP34", "p", "kick EN VIN VIN", 0.6, 0.4, 1),
        ("C1", "cmim", "su VIN", 4),
        ("MP6", "p", "pd pd VIN VIN", 8, 2, 2),
        ("C3", "cmim", "pd VIN", 8),
        ("R2", "rppd", "pd sx", 0.5, 1300),
        ("MN8", "n", "sx n1 VSS VSS", 8, 2, 2),
        ("MP7", "p", "ok pd VIN VIN", 4, 2, 1),
        ("MN9", "n", "ok n1 VSS VSS", 3, 2, 1),
        ("MN10", "n", "ok su VSS VSS", 0.6, 0.45, 1),
        ("MP8", "p", "rdyb ok VIN VIN", 0.6, 0.4, 1),
        ("MP9", "p", "rdyb EN VIN VIN", 0.6, 0.4, 1),
        ("MN11", "n", "rdyb ok x1 VSS", 0.6, 0.45, 1),
        ("MN12", "n", "x1 EN VSS VSS", 0.6, 0.45, 1),
        ("MP10", "p", "RDY rdyb VIN VIN", 0.6, 0.4, 1),
        ("MN13", "n", "RDY rdyb VSS VSS", 1.2, 0.45, 1),
        ("C2", "cmim", "rdyb VIN", 4),
        ("C4", "cmim", "RDY VSS", 4),
        ("MN17", "n", "pm n1 VSS VSS", 1, 2, 1),
        ("MN18", "n", "xm n1 VSS VSS", 3, 2, 1),
        ("MN19", "n", "pm MODE xm VSS", 0.6, 0.45, 1),
        ("MP30", "p", "pm pm VIN VIN", 4, 4, 1),
        ("MP31", "p", "pm EN VIN VIN", 0.6, 0.4, 1),
        ("R3", "rhigh", "pm pm_filtered", 0.5, 1500),
        ("MP13", "p", "modeb MODE VIN VIN", 0.6, 0.4, 1),
        ("MN15", "n", "modeb MODE VSS VSS", 0.6, 0.45, 1),
        ("MN20", "n", "steer modeb xm VSS", 0.6, 0.45, 1),
        ("MN21", "n", "VIN RDY steer VSS", 0.6, 0.45, 1),
        ("MN22", "n", "pm rdyb xm VSS", 0.6, 0.45, 1),
        ("MP32", "p", "pm_filtered RDY pm VIN", 3, 0.4, 1),
        ("MN23", "n", "pm rdyb pm_filtered VSS", 3, 0.45, 1),
        ("MP16", "p", "IB_OTA pm_filtered VIN VIN", 4, 4, 1),
        ("MP17", "p", "IB_OTA pm_filtered VIN VIN", 12, 4, 3),
        ("MP18", "p", "IB_S2 pm_filtered VIN VIN", 4, 4, 1),
        ("MP19", "p", "IB_S2 pm_filtered VIN VIN", 12, 4, 3),
        ("MP20", "p", "IB_INJ pm_filtered VIN VIN", 2, 4, 1),
        ("MP21", "p", "IB_INJ pm_filtered VIN VIN", 6, 4, 3),
        ("MP22", "p", "IB_CG pb VIN VIN", 8, 4, 2),
        ("MP24", "p", "IB_BST pm_filtered VIN VIN", 4, 4, 1),
        ("MP25", "p", "IB_BST pm_filtered VIN VIN", 28, 4, 7),
    ],
    rows=[])
BLOCKS["softstart"] = dict(
    ports={"VIN": "VIN", "VSS": "VSS", "TAP": "TAP", "REF": "REF",
           "FB": "FB", "RDY": "RDY"},
    devices=[
        ("C1", "cmim", "FB TAP", 36.5),
        ("R1", "rhigh", "FB bleed1", 0.5, 58),
        ("R2", "rhigh", "bleed1 bleed2", 0.5, 58),
        ("R3", "rhigh", "bleed2 bleed3", 0.5, 58),
        ("R4", "rhigh", "bleed3 bleed4", 0.5, 58),
        ("R5", "rhigh", "bleed4 bleed5", 0.5, 58),
        ("R6", "rhigh", "bleed5 bleed6", 0.5, 58),
        ("R7", "rhigh", "bleed6 bleed7", 0.5, 58),
        ("R8", "rhigh", "bleed7 bleed8", 0.5, 58),
        ("M1", "n", "REF rdy_bar FB VSS", 1, 0.45, 1),
        ("M2", "p", "FB RDY REF REF", 4, 0.4, 1),
        ("M3", "n", "TAP rdy_bar VSS VSS", 1, 0.45, 1),
        ("M6", "n", "bleed8 RDY TAP VSS", 1, 0.45, 1),
        ("M7", "p", "TAP rdy_bar bleed8 bleed8", 1, 0.4, 1),
        ("M4", "p", "rdy_bar RDY VIN VIN", 1, 0.4, 1),
        ("M5", "n", "rdy_bar RDY VSS VSS", 0.5, 0.45, 1),
    ],
    rows=[])
BLOCKS["ota"] = dict(
    ports={"VIN": "VIN", "VSS": "VSS", "REF": "REF", "FB": "FB",
           "A": "A", "D": "D", "IB_OTA": "IB_OTA", "IB_BST": "IB_BST",
           "TAIL": "TAIL"},
    devices=[
        ("M1", "n", "D REF TAIL VSS", 20, 1, 2, 2),
        ("M2", "n", "A FB TAIL VSS", 20, 1, 2, 2),
        ("DP1", "n", "VSS VSS VSS VSS", 10, 1, 1),
        ("DP2", "n", "VSS VSS VSS VSS", 10, 1, 1),
        ("MTD", "n", "IB_OTA IB_OTA VSS VSS", 4, 2, 1),
        ("MT", "n", "TAIL IB_OTA VSS VSS", 6, 2, 1),
        ("M3", "p", "D D VIN VIN", 6, 1, 1, 2),
        ("M4", "p", "A D VIN VIN", 6, 1, 1, 2),
        ("MXD", "n", "IB_BST IB_BST SXD VSS", 4, 2, 1),
        ("RXD", "rhigh", "SXD VSS", 0.5, 12.5),
        ("MX1A", "n", "D IB_BST SX1A VSS", 4, 2, 1),
        ("RX1A", "rhigh", "SX1A VSS", 0.5, 12.5),
        ("MX2A", "n", "A IB_BST SX2A VSS", 4, 2, 1),
        ("RX2A", "rhigh", "SX2A VSS", 0.5, 12.5),
        ("MX2B", "n", "A IB_BST SX2B VSS", 4, 2, 1),
        ("RX2B", "rhigh", "SX2B VSS", 0.5, 12.5),
        ("MX1B", "n", "D IB_BST SX1B VSS", 4, 2, 1),
        ("RX1B", "rhigh", "SX1B VSS", 0.5, 12.5),
    ],
    rows=[["DP1", "M1.1", "M2.1", "M2.2", "M1.2", "DP2", "MTD", "MT"],
          ["MX1A", "MX2A", "MXD", "MX2B", "MX1B"],
          ["M3.1", "M4.1", "M4.2", "M3.2"]])
BLOCKS["stage2"] = dict(
    ports={"VIN": "VIN", "VSS": "VSS", "A": "A", "D": "D", "PG": "PG",
           "VOUT": "VOUT_CF", "RDY": "RDY", "IB_S2": "IB_S2", "EN": "EN"},
    devices=[
        ("M5", "p", "PG A VIN VIN", 90, 1, 9),
        ("MSD", "n", "IB_S2 IB_S2 VSS VSS", 4, 4, 1),
        ("M6", "n", "PG IB_S2 VSS VSS", 180, 4, 18),
        ("RZ", "rppd", "ZC A", 1, 92),
        ("MPU", "p", "PG RDY VIN VIN", 20, 0.4, 2),
        ("MPA", "p", "A EN VIN VIN", 0.6, 0.4, 1),
        ("MPD", "p", "D EN VIN VIN", 0.6, 0.4, 1),
    ] + [("CC%d" % i, "cmim", "ZC PG", 7) for i in range(1, 48)]
      + [("CF%d" % i, "cmim", "D VOUT", 7) for i in range(1, 41)],
    rows=[])
BLOCKS["injector"] = dict(
    ports={"VIN": "VIN", "VSS": "VSS", "CGS": "CGS", "A": "A",
           "IB_INJ": "IB_INJ", "IB_CG": "IB_CG", "EN": "EN"},
    devices=[
        ("MB1", "n", "IB_INJ IB_INJ SB1 VSS", 4, 2, 1),
        ("RB1", "rhigh", "SB1 SB1M", 0.5, 25),
        ("RB2", "rhigh", "SB1M VSS", 0.5, 25),
        ("MB2", "n", "IB_CG IB_CG SG1 VSS", 2, 1, 1),
        ("RG1", "rhigh", "SG1 SG2", 0.5, 25),
        ("RG2", "rhigh", "SG2 SG3", 0.5, 25),
        ("RG3", "rhigh", "SG3 SG4", 0.5, 25),
        ("RG4", "rhigh", "SG4 SG5", 0.5, 25),
        ("RG5", "rhigh", "SG5 VSS", 0.5, 25),
        ("CDG", "cmim", "IB_CG VSS", 26),
        ("RSH", "rhigh", "CGS SHUNT", 0.5, 25),
        ("CSH", "cmim", "SHUNT VSS", 22),
        ("MPE", "p", "enb EN VIN VIN", 0.6, 0.4, 1),
        ("MNE", "n", "enb EN VSS VSS", 0.6, 0.45, 1),
        ("MPC", "p", "X EN VIN VIN", 0.6, 0.4, 1),
        ("MNC", "n", "CGS enb VSS VSS", 0.6, 0.45, 1),
        ("MCG", "n", "X IB_CG CGS VSS", 2, 1, 1),
        ("MSK", "n", "CGS IB_INJ SK1 VSS", 4, 2, 1),
        ("RK1", "rhigh", "SK1 SK1M", 0.5, 25),
        ("RK2", "rhigh", "SK1M VSS", 0.5, 25),
        ("MPX", "p", "X X VIN VIN", 2, 1, 1),
        ("MPO", "p", "A X VIN VIN", 8, 1, 4, 4),
        ("MNO1", "n", "A IB_INJ SO1 VSS", 4, 2, 1),
        ("MNO2", "n", "A IB_INJ SO2 VSS", 4, 2, 1),
        ("MNO3", "n", "A IB_INJ SO3 VSS", 4, 2, 1),
        ("MNO4", "n", "A IB_INJ SO4 VSS", 4, 2, 1),
    ] + [("RO%d%s" % (i, ab), "rhigh", ("SO%d SO%dM" if ab == "A" else
          "SO%dM VSS") % ((i, i) if ab == "A" else (i,)), 0.5, 25)
         for i in range(1, 5) for ab in "AB"],
    # MPC stands in the mirror's row. In a row of its own the track of X
    # ran beside enb and VIN, and 15 fF more on X raised the 2.5 MHz ripple.
    rows=[["MNO1", "MNO2", "MB1", "MSK", "MNO3", "MNO4", "MB2", "MCG"],
          ["MPC", "MPO.1", "MPO.2", "MPX", "MPO.3", "MPO.4"]])
BLOCKS["cbank"] = dict(
    ports={"VIN": "VIN_CB", "VSS": "VSS", "CGS": "CGS",
           "TRIM_CB2": "TRIM_CB2", "TRIM_CB1": "TRIM_CB1",
           "TRIM_CB0": "TRIM_CB0"},
    devices=[("CU%d" % i, "cmim", "CGS VIN", 7) for i in range(6)] + [
        ("CB00", "cmim", "S0 VIN", 7),
        ("MS0", "n", "S0 TRIM_CB0 CGS VSS", 1, 0.45, 1),
        ("MG0", "n", "S0 BN0 VSS VSS", 1, 0.45, 1),
        ("MIP0", "p", "BN0 TRIM_CB0 VIN VIN", 1, 0.4, 1),
        ("MIN0", "n", "BN0 TRIM_CB0 VSS VSS", 0.5, 0.45, 1),
        ("CB10", "cmim", "S1 VIN", 7),
        ("CB11", "cmim", "S1 VIN", 7),
        ("MS1", "n", "S1 TRIM_CB1 CGS VSS", 1, 0.45, 1),
        ("MG1", "n", "S1 BN1 VSS VSS", 1, 0.45, 1),
        ("MIP1", "p", "BN1 TRIM_CB1 VIN VIN", 1, 0.4, 1),
        ("MIN1", "n", "BN1 TRIM_CB1 VSS VSS", 0.5, 0.45, 1),
    ] + [("CB2%d" % i, "cmim", "S2 VIN", 7) for i in range(4)] + [
        ("MS2", "n", "S2 TRIM_CB2 CGS VSS", 1, 0.45, 1),
        ("MG2", "n", "S2 BN2 VSS VSS", 1, 0.45, 1),
        ("MIP2", "p", "BN2 TRIM_CB2 VIN VIN", 1, 0.4, 1),
        ("MIN2", "n", "BN2 TRIM_CB2 VSS VSS", 0.5, 0.45, 1),
    ],
    rows=[])

# The 7 um units of C_C, C_F and C_B form one array in this order, with a
# ring of dummy units; every other MIM is drawn in its leaf's rows. The
# bank's units lie next to C_F, which they cancel. With C_C last, its 47
# units would share a row with C_F and add a shielded track.
ARRAY_UNIT = 7
ARRAY = ["stage2.CC", "cbank.CU", "cbank.CB", "stage2.CF"]
# Columns of rows: leaves from the bottom up; the bus lies between them.
# Rows from the bottom up. The unit array and every row that holds a
# high-impedance net stand in the right column, the other rows in the
# left one, and the bus lies between them.
ORDER = ["bias", "softstart", "ota", "stage2", "injector", "cbank", "ARRAY"]
# Nets that must run between VSS shields, in the order of their bus lines
HIGH_Z = ["TAP", "FB", "D", "A", "stage2/ZC", "CGS", "injector/SHUNT", "cbank/S2", "cbank/S1", "cbank/S0"]
PORTS = ["VIN", "VSS", "VIN_CB", "REF", "EN", "MODE", "TRIM_CB2",
         "TRIM_CB1", "TRIM_CB0", "TAP", "VOUT_CF", "PG"]

# ---------------------------------------------------------------
# Layers and primitives
# ---------------------------------------------------------------
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("ldo_core")
L = {n: ly.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Metal2=(10, 0),
    pSD=(14, 0), Via1=(19, 0), Via2=(29, 0), Metal3=(30, 0), NWell=(31, 0),
    TGO=(44, 0), Via3=(49, 0), Metal4=(50, 0), Metal4pin=(50, 2),
    Metal4txt=(50, 25), Via4=(66, 0), Metal5=(67, 0), TopVia1=(125, 0),
    TopMetal1=(126, 0)).items()}


def g(v):
    """Snap a coordinate (um) to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(pya.DBox(g(min(x1, x2)), g(min(y1, y2)),
                                         g(max(x1, x2)), g(max(y1, y2))))


def sq(layer, x, y, a):
    x, y = g(x), g(y)
    box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def via(x, y, lo, hi):
    """A via stack from metal lo to metal hi (1..5) at (x, y)."""
    for m in range(lo, hi):
        sq("Via%d" % m, x, y, 0.19)
        sq("Metal%d" % m, x, y, 0.31 if m < 3 else 0.4)
        sq("Metal%d" % (m + 1), x, y, 0.31 if m < 2 else 0.4)


def pcell(name, x, y, **params):
    c = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(g(x), g(y))))
    return c


def boxes(c, layer):
    return sorted([b for b in (s.dbbox() for s in c.shapes(L[layer]).each())],
                  key=lambda b: (b.left, b.bottom))


def um(v):
    return "%gu" % v


# ---------------------------------------------------------------
# Devices: each draws itself at (x, y) and returns its pins (x, y, net)
# on Metal2 pads, and its footprint width and height.
# ---------------------------------------------------------------
def draw_mos(d, x, y):
    wf = d["w"] / d["ng"]
    c = pcell("nmosHV" if d["kind"] == "n" else "pmosHV", x, y,
              w=um(d["w"]), l=um(d["l"]), ng=d["ng"])
    cols = boxes(c, "Metal1")
    pins = []
    for j, b in enumerate(cols):
        cx, cy = x + b.center().x, y + wf - 0.2
        via(cx, cy, 1, 2)
        pins.append((cx, cy, d["s"] if j % 2 == 0 else d["d"]))
    polys = boxes(c, "GatPoly")
    yb = y + wf + 0.25
    for p in polys:
        box("GatPoly", x + p.left, y + p.top - 0.05, x + p.right, yb + 0.3)
        sq("Cont", x + p.center().x, yb + 0.15, 0.16)
    box("GatPoly", x + polys[0].left, yb, x + polys[-1].right, yb + 0.3)
    box("Metal1", x - 0.6, yb, x + polys[-1].center().x + 0.15, yb + 0.3)
    via(x - 0.45, yb + 0.15, 1, 2)
    pins.append((x - 0.45, yb + 0.15, d["g"]))
    return pins, cols[-1].right + 1.05, wf + 0.6


def draw_res(d, x, y):
    n = int(math.ceil(d["l"] / LSEG - 1e-9))
    lseg, pitch, pins, pads = g(d["l"] / n), 2.0, [], []
    for i in range(n):
        c = pcell(d["kind"], x + i * pitch, y + 0.7, w=um(d["w"]), l=um(lseg), b=0)
        pads.append([b.moved(pya.DVector(x + i * pitch, y + 0.7))
                     for b in sorted(boxes(c, "Metal1"), key=lambda b: b.bottom)])
    for i in range(n - 1):              # series links, top and bottom in turn
        a, b = pads[i][1 - i % 2], pads[i + 1][1 - i % 2]
        box("Metal1", a.left, a.bottom, b.right, a.top)
    first, last = pads[0][0], pads[-1][0 if n % 2 == 0 else 1]
    box("Metal1", first.right, first.bottom, x - 0.95, first.top)
    via(x - 0.8, first.center().y, 1, 2)
    pins.append((x - 0.8, first.center().y, d["a"]))
    if n % 2 == 0:
        xe = last.right + 0.8
        box("Metal1", last.left, last.bottom, xe + 0.15, last.top)
        via(xe, last.center().y, 1, 2)
        pins.append((xe, last.center().y, d["b"]))
    else:
        via(last.center().x, last.center().y, 1, 2)
        pins.append((last.center().x, last.center().y, d["b"]))
    return pins, (n - 1) * pitch + d["w"] + 2.0, lseg + 1.5


def draw_cap(d, x, y):
    w = d["w"]
    x0, y0 = x + 0.6, y + 0.6
    pcell("cmim", x0, y0, w=um(w), l=um(w))
    box("TopMetal1", x0 + 0.35, y0 + w - 1.0, x0 + 1.99, y0 + w + 2.0)
    box("Metal5", x0 + 0.77, y0 + w + (0.6 if d["top"] == d["bottom"] else 0.9),
        x0 + 1.57, y0 + w + 1.7)
    sq("TopVia1", x0 + 1.17, y0 + w + 1.3, 0.42)
    box("Metal5", x0 + w - 0.3, y0 + w, x0 + w + 0.6, y0 + w + 1.7)
    pins = [(x0 + w + 0.15, y0 + w + 1.3, d["bottom"])]
    via(x0 + w + 0.15, y0 + w + 1.3, 2, 5)
    if d["top"] != d["bottom"]:
        via(x0 + 1.17, y0 + w + 1.3, 2, 5)
        pins.append((x0 + 1.17, y0 + w + 1.3, d["top"]))
    return pins, w + 1.2, w + 3.2


DRAW = {"n": draw_mos, "p": draw_mos, "rppd": draw_res, "rhigh": draw_res,
        "cmim": draw_cap}


# ---------------------------------------------------------------
# Netlist: the tables made into unit devices with core-level nets
# ---------------------------------------------------------------
def units(block):
    spec, out = BLOCKS[block], {}
    for t in spec["devices"]:
        name, kind, nets = t[0], t[1], t[2].split()
        net = [spec["ports"].get(n, "%s/%s" % (block, n)) for n in nets]
        if kind in "np":
            k = t[6] if len(t) > 6 else 1
            for u in range(k):
                out[name if k == 1 else "%s.%d" % (name, u + 1)] = dict(
                    kind=kind, d=net[0], g=net[1], s=net[2], b=net[3],
                    w=t[3] / k, l=t[4], ng=max(1, t[5] // k))
        elif kind == "cmim":
            out[name] = dict(kind=kind, top=net[0], bottom=net[1], w=t[3])
        else:
            out[name] = dict(kind=kind, a=net[0], b=net[1], w=t[3], l=t[4])
    return out


def leaf_rows(block):
    """Rows of a leaf: its own rows, then the rest by kind and well."""
    devs, rows = units(block), []
    for r in BLOCKS[block]["rows"]:
        rows.append([devs.pop(n) for n in r])
    for name in list(devs):
        if devs[name]["kind"] == "cmim" and devs[name]["w"] == ARRAY_UNIT and \
                any(("%s.%s" % (block, name)).startswith(a) for a in ARRAY):
            devs.pop(name)
    groups = {}
    for d in devs.values():
        key = (d["kind"] if d["kind"] in ("n", "p", "cmim") else "r",
               d["b"] if d["kind"] == "p" else "")
        groups.setdefault(key, []).append(d)
    for key in sorted(groups, key=lambda k: "nprc".index(k[0][0])):
        rows.append(groups[key])
    return rows


def array_rows():
    cells = []
    for a in ARRAY:
        block, prefix = a.split(".")
        devs = units(block)
        cells += [devs[n] for n in devs if n.startswith(prefix)
                  and devs[n]["kind"] == "cmim"]
    ncol = int(math.ceil(math.sqrt(len(cells))))
    nrow = int(math.ceil(len(cells) / ncol))
    dummy = dict(kind="cmim", top="VSS", bottom="VSS", w=ARRAY_UNIT)
    rows = [[dummy] * (ncol + 2)]
    for r in range(nrow):
        part = cells[r * ncol:(r + 1) * ncol]
        rows.append([dummy] + part + [dummy] * (ncol + 1 - len(part)))
    return rows + [[dummy] * (ncol + 2)]


# ---------------------------------------------------------------
# Rows, channels and the bus
# ---------------------------------------------------------------
# distance from a device's left edge to its origin
LEFT = {"n": 0.75, "p": 0.75, "rppd": 1.0, "rhigh": 1.0, "cmim": 0.0}
RING = 0.5      # width of a row's guard ring
MARGIN = 1.5    # guard ring to devices
GAP = {"n": 1.2, "p": 1.2, "r": 1.0, "cmim": 0.6}


def ring(kind, x1, y1, x2, y2, tgo):
    """Guard ring: p+ tied to VSS, or n+ in the row's NWell."""
    sides = ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2))
    for k, (a, b, c, e) in enumerate(sides):
        box("Activ", a, b, c, e)
        box("Metal1", a, b, c, e)
        n = max(2, int((max(c - a, e - b) - 0.5) / 1.0))
        for i in range(n + 1) if k < 2 else range(1, n):   # corners once
            t = i / n
            sq("Cont", a + RING / 2 + t * (c - a - RING),
               b + RING / 2 + t * (e - b - RING), 0.16)
    if kind != "p":
        for (a, b, c, e) in sides:
            box("pSD", a - 0.1, b - 0.1, c + 0.1, e + 0.1)
    else:
        box("NWell", x1 - 0.8, y1 - 0.8, x2 + 0.8, y2 + 0.8)
        box("pSD", x1 + RING + 0.4, y1 + RING + 0.4, x2 - RING - 0.4, y2 - RING - 0.4)
    if tgo:
        box("TGO", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


def split(row):
    """Cuts a row that is wider than WMAX."""
    out, cur, wid = [], [], 0.0
    for d in row:
        w = (d["ng"] * (d["l"] + 0.4) + 2.0 if d["kind"] in "np"
             else math.ceil(d["l"] / LSEG) * 2.0 + 2.0 if d["kind"] in ("rppd", "rhigh")
             else d["w"] + 1.8)
        if cur and wid + w > WMAX:
            out.append(cur)
            cur, wid = [], 0.0
        cur.append(d)
        wid += w
    return out + [cur]


def draw_row(row, x, y):
    """Draws one row with its ring from (x, y); returns pins, width, height."""
    kind = row[0]["kind"] if row[0]["kind"] in ("n", "p", "cmim") else "r"
    edge = 0.0 if kind == "cmim" else RING + MARGIN
    cx, pins, h = x + edge, [], 0.0
    for d in row:
        p, right, ht = DRAW[d["kind"]](d, cx + LEFT[d["kind"]], y + edge)
        pins += p
        cx += right + GAP[kind]
        h = max(h, ht)
    width = cx - GAP[kind] - x + edge
    height = h + 2 * edge
    if kind != "cmim":
        net = row[0]["b"] if kind == "p" else "VSS"
        ring(kind, x, y, x + width, y + height, kind in "np")
        via(x + 0.6, y + height - RING / 2, 1, 2)
        pins.append((x + 0.6, y + height - RING / 2, net))
    return pins, width, height


# Tracks lie on a 1.4 um grid, offset by half a pitch in the right column,
# so that tracks of the two columns never meet where they reach the bus.
TRACK = 1.4     # track pitch in a channel
BUSP = 1.0      # bus line pitch


def row_nets(row):
    nets = {"VSS"} if row[0]["kind"] != "p" else {row[0]["b"]}
    for d in row:
        nets |= {d[k] for k in ("d", "g", "s", "a", "b", "top", "bottom")
                 if k in d and not (k == "b" and d["kind"] in "np")}
    return nets


def tracks(nets):
    """Track order of a channel: shielded high-impedance nets first."""
    high = [n for n in HIGH_Z if n in nets]
    quiet = sorted(n for n in nets if n not in HIGH_Z)
    if not high:
        return quiet
    order = ["VSS"]
    for n in high:
        order += [n, "VSS"]
    return order + [n for n in quiet if n != "VSS"]


rows = [(r, block == "ARRAY") for block in ORDER for r in (
    array_rows() if block == "ARRAY"
    else [s for r0 in leaf_rows(block) for s in split(r0)])]
rowsets = [[r for r, unit in rows if not unit and not row_nets(r) & set(HIGH_Z)],
           [r for r, unit in rows if unit or row_nets(r) & set(HIGH_Z)]]
count = {}
for r in rowsets[0] + rowsets[1]:
    for n in row_nets(r):
        count[n] = count.get(n, 0) + 1
shared = [n for n in PORTS if n != "VSS"] + sorted(
    n for n in count if count[n] > 1 and n not in PORTS)

# Bus lines: the quiet nets with VSS last, then every high-impedance
# net between two VSS shield lines next to the right column. Only the
# right column holds high-impedance nets, so no track of the left column
# runs into the shielded part of the bus.
BUS = [n for n in shared if n not in HIGH_Z] + ["VSS"]
SHIELDED = [n for n in HIGH_Z if n in shared]
bus_x = {n: i * BUSP for i, n in enumerate(BUS)}
shield_x = [(len(BUS) + 2 * i) * BUSP for i in range(len(SHIELDED) + 1)]
bus_x.update({n: (len(BUS) + 2 * i + 1) * BUSP for i, n in enumerate(SHIELDED)})
BUS_WIDTH = shield_x[-1] + BUSP

placed = []     # (pins, y of the channel's first track, track nets)


def draw_column(rows, x, off):
    y, wmax = 0.0, 0.0
    for r in rows:
        pins, w, h = draw_row(r, x, y)
        order = tracks(set(p[2] for p in pins))
        assert x > 0.1 or not any(n in HIGH_Z for n in order)
        ty = math.ceil((y + h + 0.9 - off) / TRACK) * TRACK + off
        placed.append((pins, ty, order))
        y = max(ty + (len(order) - 1) * TRACK + 1.2, y + h + 4.0)
        wmax = max(wmax, w)
    return wmax


# ---------------------------------------------------------------
# Channels and the bus
# ---------------------------------------------------------------
x0_bus = draw_column(rowsets[0], 0.0, 0.0) + 2.0
bus_x = {n: x0_bus + v for n, v in bus_x.items()}
shield_x = [x0_bus + v for v in shield_x]
draw_column(rowsets[1], x0_bus + BUS_WIDTH + 1.0, TRACK / 2)

span = {}
for pins, ty, order in placed:
    reach = [p[0] for p in pins] + [bus_x[n] for n in order if n in bus_x]
    for i, n in enumerate(order):
        yt = ty + i * TRACK
        first = order.index(n) == i
        xs = [p[0] for p in pins if p[2] == n] if first else []
        for p in pins:
            if first and p[2] == n:
                box("Metal2", p[0] - 0.155, p[1] - 0.155, p[0] + 0.155, yt + 0.155)
                sq("Via2", p[0], yt, 0.19)
        if n in bus_x:
            xs.append(bus_x[n])
            sq("Via3", bus_x[n], yt, 0.19)
            span.setdefault(n, []).append(yt)
        if n == "VSS" and len(order) > 1 and order[1] in HIGH_Z:
            xs += [min(reach), max(reach)]
            for xv in shield_x:
                sq("Via3", xv, yt, 0.19)
                span.setdefault("shield", []).append(yt)
        box("Metal3", min(xs) - 0.2, yt - 0.15, max(xs) + 0.2, yt + 0.15)
for n, ys in span.items():
    for xv in (shield_x if n == "shield" else [bus_x[n]]):
        box("Metal4", xv - 0.2, min(ys) - 0.2, xv + 0.2, max(ys) + 0.2)
for n in PORTS:
    yl = max(span[n])
    box("Metal4pin", bus_x[n] - 0.2, yl - 0.2, bus_x[n] + 0.2, yl + 0.2)
    top.shapes(L["Metal4txt"]).insert(pya.DText(n, pya.DTrans(bus_x[n], yl)))

os.makedirs("build/gds", exist_ok=True)
ly.write("build/gds/ldo_core.gds")
print("ldo_core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
