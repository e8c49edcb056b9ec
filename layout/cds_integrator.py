import itertools
import os
import sys
import warnings

import klayout.db as db

sys.path.insert(0, os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/pymacros")
import cells  # noqa: E402
from loguru import logger  # noqa: E402

# The kit's cells call gdsfactory 8 through its deprecated micrometre API on every shape.
logger.remove()
warnings.filterwarnings("ignore")
cells.sky130()

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cds_integrator.gds"

PORTS = """VDD VSS INP INN VCM VCMX VTRIM REFP REFN LOWRANGE CAL RSTS RSTSB
P1 P1B P1E P1EB P2 P2B P2E P2EB S3 S4 S5 XP XN OUTP OUTN FBP FBN CMFB
VBP VBN VRN VRP GNP GNN GPP GPN CGNP CGNN CGPP CGPN VBAL""".split()

LAYERS = {
    "nwell": (64, 20),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "m4_label": (71, 5),
}

# Wire widths and pitches. Stubs are vertical met2, tracks horizontal met3 in the channels
# between rows, trunks vertical met4 at the left edge.
STUB = 0.3
PITCH = 0.7
TRACK = 0.4
GAP_DEVICE = 0.8
GAP_GROUP = 2.5
RING_MARGIN = 0.7
RING_WIDTH = 0.5
# Stubs of different nets that pass each other between two shared tracks keep this apart.
STUB_CLEAR = 1.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cds_integrator")
target = top
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def snap(v):
    return round(v * 200) / 200


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    target.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    x, y = snap(x), snap(y)
    box(layer, x - half, y - half, x + half, y + half)


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "skywater130", params)
        widen_npc(pcells[key])
    return pcells[key]


# The kit's transistor cells draw NPC 0.045 um round a gate contact, the rule inside
# areaid:core; outside it NPC must enclose a poly contact by 0.1 um. NPC stays 0.09 um from
# diffusion, so that it spares the gate and the contacts on diffusion.
def widen_npc(cell):
    npc_layer = layout.layer(95, 20)
    licon = db.Region(cell.begin_shapes_rec(layout.layer(66, 44)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(66, 20)))
    diffusion = db.Region(cell.begin_shapes_rec(layout.layer(65, 20)))
    diffusion += db.Region(cell.begin_shapes_rec(layout.layer(65, 44)))
    gate_contacts = licon.interacting(poly).not_interacting(diffusion)
    if gate_contacts.is_empty():
        return
    npc = db.Region(cell.shapes(npc_layer)) + gate_contacts.sized(100)
    npc = npc.merged().sized(135).sized(-135) - diffusion.sized(90)
    cell.shapes(npc_layer).clear()
    cell.shapes(npc_layer).insert(npc)


def place(cell, x, y):
    target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via1(x, y):
    square("via1", x, y, 0.075)
    square("m1", x, y, 0.2)
    square("m2", x, y, 0.2)


def via2(x, y):
    square("via2", x, y, 0.1)
    box("m2", x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)
    box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(x, y):
    square("via3", x, y, 0.1)
    box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# DEVICES
# Finger width w, length l, fingers nf, then drain, gate, source. Bulk is the group's well.
# Nets inside the OTA carry the prefix of its instance, as in the flattened schematic.
def fet(model, w, l, nf, d, g, s, gap=0.0):
    return {"model": model, "w": w, "l": l, "nf": nf, "d": d, "g": g, "s": s, "gap": gap}


def like(device, **changes):
    return {**device, **changes}


N, NL = "nfet_01v8", "nfet_01v8_lvt"
P, PL = "pfet_01v8", "pfet_01v8_lvt"

# Sizes of the OTA's main devices, each once. The N half, the tail's second half and the pair's
# dummies follow them, and the rows and channels move with them, so a new size needs only its
# line here and in the schematic.
sink = fet(N, 5, 2, 10, "xota_FP", "CMFB", "VSS")
nmos_cascode = fet(NL, 20, 1, 2, "OUTP", "CGNP", "xota_FP")
tail = fet(P, 16, 2, 28, "xota_TS", "VBP", "VDD")
pmos_source = fet(P, 16, 2, 5, "xota_TP", "VBP", "VDD")
pmos_cascode = fet(PL, 15, 0.35, 10, "OUTP", "CGPP", "xota_TP")
# The pair's drains leave downwards, away from the gate stubs of X.
pair_unit = like(fet(PL, 6.25, 0.35, 12, "xota_FP", "XP", "xota_TS"), drain_down=True)

sinks_and_cascodes = [
    sink,
    like(sink, d="xota_FN"),
    fet(N, 2, 2, 1, "xota_BNDP", "xota_BNDP", "VSS"),
    fet(N, 2, 2, 1, "GNP", "xota_BNDP", "VSS"),
    fet(N, 2, 2, 1, "xota_BNDN", "xota_BNDN", "VSS"),
    fet(N, 2, 2, 1, "GNN", "xota_BNDN", "VSS"),
    fet(N, 2, 1, 2, "xota_BPSP", "VBN", "VSS"),
    fet(N, 4, 1, 1, "GPP", "xota_TP", "xota_BPSP"),
    fet(N, 4, 1, 1, "xota_BPDP", "VRP", "xota_BPSP"),
    fet(N, 2, 1, 2, "xota_BPSN", "VBN", "VSS"),
    fet(N, 4, 1, 1, "GPN", "xota_TN", "xota_BPSN"),
    fet(N, 4, 1, 1, "xota_BPDN", "VRP", "xota_BPSN"),
    nmos_cascode,
    like(nmos_cascode, d="OUTN", g="CGNN", s="xota_FN"),
]

tails = [
    tail,
    tail,
    pmos_source,
    like(pmos_source, d="xota_TN"),
    fet(P, 4, 2, 16, "xota_BNSP", "VBP", "VDD"),
    fet(P, 16, 1, 1, "GNP", "xota_FP", "xota_BNSP"),
    fet(P, 16, 1, 1, "xota_BNDP", "VRN", "xota_BNSP"),
    fet(P, 4, 2, 16, "xota_BNSN", "VBP", "VDD"),
    fet(P, 16, 1, 1, "GNN", "xota_FN", "xota_BNSN"),
    fet(P, 16, 1, 1, "xota_BNDN", "VRN", "xota_BNSN"),
    fet(PL, 4, 2, 1, "xota_BPDP", "xota_BPDP", "VDD"),
    fet(PL, 4, 2, 1, "GPP", "xota_BPDP", "VDD"),
    fet(PL, 4, 2, 1, "xota_BPDN", "xota_BPDN", "VDD"),
    fet(PL, 4, 2, 1, "GPN", "xota_BPDN", "VDD"),
]

# Input pair in ABBA order over four units, a one-finger dummy at each end.
dummy = like(pair_unit, nf=2, d="xota_TS", g="xota_TS")
pair_a = pair_unit
pair_b = like(pair_unit, d="xota_FN", g="XN")
input_pair = [dummy, pair_a, pair_b, pair_b, pair_a, dummy]

pmos_cascode_p = [pmos_cascode]
pmos_cascode_n = [like(pmos_cascode, d="OUTN", g="CGPN", s="xota_TN")]


def gate_n(out, a, b, middle):
    return [fet(N, 1, 0.15, 1, out, a, middle), fet(N, 1, 0.15, 1, middle, b, "VSS"),
            fet(N, 1, 0.15, 1, out.rstrip("B"), out, "VSS")]


def gate_p(out, a, b):
    return [fet(P, 1, 0.15, 1, out, a, "VDD"), fet(P, 1, 0.15, 1, out, b, "VDD"),
            fet(P, 2, 0.15, 1, out.rstrip("B"), out, "VDD")]


PLATE_GATES = [("GINLB", "P1", "LOWRANGE", "GINL_X"), ("GDLB", "P2", "LOWRANGE", "GDL_X")]

# The switches on the virtual grounds and the input switches come first in the row, under the
# input pair and the input array, so that X and the floating plates of C1L stay short. The
# switches on the plates of C2 and C3 stand apart, so that each sees only its own gate. Each
# half's switches on the plate of C1L stand apart from the devices before them and have the
# same device to their right, its own input switch on P1, so the floating plates of the two
# halves see the same neighbours. The static input select follows each half's plate switches.
switches_n = [
    fet(N, 2, 0.15, 1, "PP", "S3", "XP", gap=1.5),
    fet(N, 2, 0.15, 1, "RP", "S5", "XP", gap=1.5),
    fet(N, 2, 0.15, 1, "RN", "S5", "XN", gap=1.5),
    fet(N, 2, 0.15, 1, "PN", "S3", "XN", gap=1.5),
]
for side, pin in (("P", "INP"), ("N", "INN")):
    switches_n += [
        fet(NL, 1, 0.15, 1, "AL" + side, "GINL", "SEL" + side, gap=1.5),
        fet(NL, 1, 0.15, 1, "AL" + side, "GDL", "VCM"),
        fet(NL, 1, 0.15, 1, "A" + side, "P1", "SEL" + side),
        fet(NL, 1, 0.15, 1, "A" + side, "P2", "VCM"),
        fet(NL, 1, 0.15, 1, "SEL" + side, "CALB", pin),
        fet(NL, 1, 0.15, 1, "SEL" + side, "CAL", "VCM"),
    ]
switches_n += [
    fet(N, 0.5, 0.15, 1, "RP", "S4", "VCMX", gap=1.5),
    fet(N, 0.5, 0.15, 1, "RN", "S4", "VCMX", gap=1.5),
    fet(N, 0.5, 0.15, 1, "PP", "RSTS", "VCMX", gap=1.5),
    fet(N, 0.5, 0.15, 1, "PN", "RSTS", "VCMX", gap=1.5),
    fet(N, 0.5, 0.15, 1, "CALB", "CAL", "VSS"),
    fet(N, 0.5, 0.15, 1, "LRB", "LOWRANGE", "VSS"),
]
for out, a, b, middle in PLATE_GATES:
    switches_n += gate_n(out, a, b, middle)
switches_n += [
    fet(N, 4, 0.15, 1, "FBP", "RSTS", "FBN"),
    fet(NL, 0.84, 0.15, 1, "CMFB", "RSTS", "VBAL"),
    fet(NL, 0.42, 0.15, 1, "CMFB", "RSTSB", "CMFB"),
    fet(NL, 4, 0.15, 1, "FBP", "RSTS", "VCM"),
    fet(NL, 4, 0.15, 1, "FBN", "RSTS", "VCM"),
]
switches_n += [
    fet(NL, 0.42, 0.15, 1, "TP", "P1", "VTRIM"),
    fet(NL, 0.42, 0.15, 1, "TP", "P2", "VCM"),
    fet(NL, 0.42, 0.15, 1, "TN", "P1", "VCM"),
    fet(NL, 0.42, 0.15, 1, "TN", "P2", "VCM"),
]

switches_p = []
for side, pin in (("P", "INP"), ("N", "INN")):
    switches_p += [
        fet(PL, 2, 0.35, 1, "AL" + side, "GINLB", "SEL" + side, gap=1.5),
        fet(PL, 2, 0.35, 1, "AL" + side, "GDLB", "VCM"),
        fet(PL, 2, 0.35, 1, "A" + side, "P1B", "SEL" + side),
        fet(PL, 2, 0.35, 1, "A" + side, "P2B", "VCM"),
        fet(PL, 2, 0.35, 1, "SEL" + side, "CAL", pin),
        fet(PL, 2, 0.35, 1, "SEL" + side, "CALB", "VCM"),
    ]
switches_p += [
    fet(P, 1, 0.15, 1, "CALB", "CAL", "VDD"),
    fet(P, 1, 0.15, 1, "LRB", "LOWRANGE", "VDD"),
]
for out, a, b, middle in PLATE_GATES:
    switches_p += gate_p(out, a, b)
switches_p += [fet(P, 8, 0.15, 1, "FBP", "RSTSB", "FBN"),
               fet(PL, 8, 0.35, 1, "FBP", "RSTSB", "VCM"),
               fet(PL, 8, 0.35, 1, "FBN", "RSTSB", "VCM")]
switches_p += [
    fet(PL, 0.84, 0.35, 1, "TP", "P1B", "VTRIM"),
    fet(PL, 0.84, 0.35, 1, "TP", "P2B", "VCM"),
    fet(PL, 0.84, 0.35, 1, "TN", "P1B", "VCM"),
    fet(PL, 0.84, 0.35, 1, "TN", "P2B", "VCM"),
]

# The switches of the CMFB's switched capacitors stand at the end of the NMOS switch row, each
# half's NMOS and then its PMOS in a well of their own, the N half drawn as the P half moved
# right. Their capacitors stand right above them in the PMOS switch row, so that each plate has
# one short track in the channel between.
def refresh_switches(plate, sense, model, w, l, clocks):
    return [fet(model, w, l, 1, "xota_CSB" + plate, clocks[0], "VCM"),
            fet(model, w, l, 1, "xota_CST" + plate, clocks[0], "VBAL"),
            fet(model, w, l, 1, "xota_CSB" + plate, clocks[1], sense),
            fet(model, w, l, 1, "xota_CST" + plate, clocks[1], "CMFB")]


refresh_groups = []
for plate, sense in (("P", "FBP"), ("N", "FBN")):
    refresh_groups += [(refresh_switches(plate, sense, NL, 0.5, 0.15, ("P1", "P2")), "VSS"),
                       (refresh_switches(plate, sense, PL, 1, 0.35, ("P1B", "P2B")), "VDD")]


# TRANSISTOR GROUPS
# A group is a row of devices inside one guard ring: a substrate ring at VSS for NMOS, or
# an n-well with its tap ring at the bulk net for PMOS. Every device has its gate bar on
# met1 above, its source bar on met1 below and its drain bar on met2 across the middle.
# Gate and drain leave upwards, source and ring downwards.
def draw_device(d, x, pins):
    kind = "nfet" if d["model"].startswith("nfet") else "pfet"
    cell = pcell(kind, {"type": "sky130_fd_pr__" + d["model"], "w": d["w"], "l": d["l"],
                        "nf": d["nf"], "gate_con_pos": "top"})
    bbox = cell.dbbox()
    x -= bbox.left
    place(cell, x, 0)
    w, l, nf = d["w"], d["l"], d["nf"]
    strips = [x + 0.15 + i * (l + 0.3) for i in range(nf + 1)]
    pads = [x + 0.3 + l / 2 + j * (l + 0.3) for j in range(nf)]
    half_pad = max(l, 0.27) / 2

    gate_x = pads[0]
    gate_top = w + (1.18 if nf > 1 else 0.65)
    box("m1", pads[0] - half_pad, w + 0.25, pads[-1] + half_pad, gate_top)
    via1(gate_x, w + 0.25 + 0.2)
    # A dummy's gate and drain join its source on met2 inside the device, so that its net
    # gets no track in the channel above.
    tied = d["g"] == d["d"] == d["s"]
    if not tied:
        pins.append((gate_x, w + 0.45, d["g"], "up"))

    drains = strips[1::2]
    drain_x = max(drains[0], gate_x + PITCH)
    box("m2", min(drains) - 0.2, w / 2 - 0.2, max(drains[-1], drain_x) + 0.2, w / 2 + 0.2)
    for sx in drains:
        square("via1", sx, w / 2, 0.075)
        box("m1", sx - 0.13, w / 2 - 0.16, sx + 0.13, w / 2 + 0.16)
    if not tied:
        pins.append((drain_x, w / 2, d["d"], "down" if d.get("drain_down") else "up"))

    sources = strips[0::2]
    for sx in sources:
        box("m1", sx - 0.115, -0.75, sx + 0.115, w / 2)
    box("m1", sources[0] - 0.2, -0.75, max(sources[-1] + 0.115, sources[0] + 0.2), -0.35)
    via1(sources[0], -0.55)
    pins.append((sources[0], -0.55, d["s"], "down"))
    if tied:
        box("m2", min(sources[0], gate_x) - 0.2, -0.75, gate_x + 0.2, w + 0.65)

    right = max(x + bbox.right, drain_x + STUB / 2, pads[-1] + half_pad)
    return right, gate_top


def draw_group(devices, bulk, x, pins):
    pmos = devices[0]["model"].startswith("pfet")
    x_inner = x + RING_WIDTH
    cursor = x_inner + RING_MARGIN
    top_y = 0
    previous_lvt = None
    for d in devices:
        lvt = d["model"].endswith("lvt")
        if previous_lvt is not None and lvt != previous_lvt:
            cursor += 1.0
        previous_lvt = lvt
        right, gate_top = draw_device(d, cursor + d["gap"], pins)
        cursor = right + GAP_DEVICE + d["gap"]
        top_y = max(top_y, gate_top)
    inner = db.DBox(x_inner, -0.75 - RING_MARGIN, cursor - GAP_DEVICE + RING_MARGIN, top_y + RING_MARGIN)
    ring = pcell("guard_ring_gen", {"in_w": round(inner.width(), 3), "in_l": round(inner.height(), 3),
                                    "grw": RING_WIDTH, "con_lev": "metal1",
                                    "implant_type": "nsdm" if pmos else "psdm"})
    place(ring, inner.left, inner.bottom)
    ring_x = inner.left - RING_WIDTH / 2
    ring_y = inner.bottom - RING_WIDTH / 2
    via1(ring_x, ring_y)
    pins.append((ring_x, ring_y, bulk, "down"))
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    if pmos:
        outer = outer.enlarged(0.3, 0.3)
        box("nwell", outer.left, outer.bottom, outer.right, outer.top)
    return outer


# CAPACITOR ARRAYS
# MIM units from the kit cell: capm from (0, 0) to (s, s), met3 bottom plate with its met4
# strip on the right. A unit's top plate leaves through a met4 tab, a met3 island and met2,
# its bottom plate through met2 under its right edge; both go down to the channel under the
# array. Dummy units have their plates shorted and join a met4 ring tied to VSS. Arrays stand
# on the channel, so that their stubs are short.
GAP_X = 3.0
GAP_Y = 4.0
# Bottom-plate stubs of the rows spread over the 1.66 um of met3 right of the unit, since
# stubs of stacked units run side by side down to the channel.
PLATE_SPREAD = 1.05


def cap_array(pattern, s, x, nets, ring, pins):
    cols = len(pattern[0]) + (2 if ring else 0)
    rows = len(pattern) + (2 if ring else 0)
    pitch = s + GAP_X, s + GAP_Y
    unit = pcell("mim_cap", {"w": s, "l": s})
    grid = {}
    for r in range(rows):
        for c in range(cols):
            active_r, active_c = (r - 1, c - 1) if ring else (r, c)
            inside = 0 <= active_r < len(pattern) and 0 <= active_c < len(pattern[0])
            grid[r, c] = pattern[active_r][active_c] if inside else None
    for (r, c), name in grid.items():
        ux, uy = x + c * pitch[0], (rows - 1 - r) * pitch[1]
        place(unit, ux, uy)
        if name is None:
            box("m4", ux + s - 0.5, uy + s / 2 - 0.3, ux + s + 1.4, uy + s / 2 + 0.3)
            if (r, c + 1) in grid and grid[r, c + 1] is None:
                box("m4", ux + s + 1.5, uy + s / 2 - 0.3, ux + pitch[0] + 0.4, uy + s / 2 + 0.3)
            if (r + 1, c) in grid and grid[r + 1, c] is None:
                box("m4", ux + s / 2 - 0.3, uy - pitch[1] + s - 0.4, ux + s / 2 + 0.3, uy + 0.4)
            continue
        top_net, bottom_net = nets[name]
        row = r - 1 if ring else r
        xt = snap(ux + s * (0.25 + 0.4 * row))
        box("m4", xt - 0.2, uy - 1.85, xt + 0.2, uy + 0.5)
        box("m3", xt - 0.35, uy - 2.4, xt + 0.35, uy - 1.4)
        square("via3", xt, uy - 1.65, 0.1)
        square("via2", xt, uy - 2.15, 0.1)
        box("m2", xt - STUB / 2, uy - 2.35, xt + STUB / 2, uy - 1.95)
        pins.append((xt, uy - 2.15, top_net, "down"))
        xb = snap(ux + s + 0.4 + PLATE_SPREAD * row / max(1, len(pattern) - 1))
        square("via2", xb, uy + 0.3, 0.1)
        box("m2", xb - STUB / 2, uy + 0.1, xb + STUB / 2, uy + 0.5)
        pins.append((xb, uy + 0.3, bottom_net, "down"))
    if ring:
        ux, uy = x + (cols - 1) * pitch[0], 0
        xb = ux + s + 0.4
        square("via2", xb, uy + 0.3, 0.1)
        box("m2", xb - STUB / 2, uy + 0.1, xb + STUB / 2, uy + 0.5)
        pins.append((xb, uy + 0.3, "VSS", "down"))
    bottom = -(0.2 if ring else 2.4)
    right = x + (cols - 1) * pitch[0] + s + 1.66
    return db.DBox(x - 0.2, bottom, right, (rows - 1) * pitch[1] + s + 0.2)


CAPS = {
    "C1P": ("XP", "AP"), "C1N": ("XN", "AN"), "C1LP": ("XP", "ALP"), "C1LN": ("XN", "ALN"),
    "CRP": ("XP", "REFP"), "CRN": ("XN", "REFN"), "CTP": ("XP", "TP"), "CTN": ("XN", "TN"),
    "C2P": ("PP", "FBP"), "C2N": ("PN", "FBN"), "C3P": ("RP", "FBP"), "C3N": ("RN", "FBN"),
    "CBPP": ("GPP", "VDD"), "CBPN": ("GPN", "VDD"), "CBNP": ("GNP", "VSS"), "CBNN": ("GNN", "VSS"), "CCP": ("CMFB", "FBP"), "CCN": ("CMFB", "FBN"),
    "CSP": ("xota_CSTP", "xota_CSBP"), "CSN": ("xota_CSTN", "xota_CSBN"),
    "CLP": ("OUTP", "VSS"), "CLN": ("OUTN", "VSS"),
}

# Input, low-range and reference capacitors of both halves as two 0.1 pF units each,
# each pair of units centred on the array.
INPUT_ARRAY = [["C1P", "C1LN", "CRP", "CRN", "C1LP", "C1N"],
               ["C1N", "C1LP", "CRN", "CRP", "C1LN", "C1P"]]
# Integrating and holding capacitors of both halves as two 0.5 pF units each.
FEEDBACK_ARRAY = [["C2P", "C3P", "C3N", "C2N"],
                  ["C2N", "C3N", "C3P", "C2P"]]


def group(devices, bulk):
    return lambda x, pins: draw_group(devices, bulk, x, pins)


def array(pattern, s, ring=True):
    return lambda x, pins: cap_array(pattern, s, x, CAPS, ring, pins)


# FLOORPLAN
# Rows from the bottom: OTA sinks and cascodes, OTA tails, the wells of the input pair and
# of the PMOS cascodes with the OTA's capacitors, NMOS switches with the CMFB's refresh
# switches, PMOS switches with the refresh capacitors, then the capacitor arrays. Each row is drawn in a cell of its own at y = 0 and placed once the
# channels under it are known.


def row(name, parts):
    global target
    target = layout.create_cell(name)
    pins, x, bottom, top_y = [], 0, 0, 0
    for draw in parts:
        outline = draw(x, pins)
        x = outline.right + GAP_GROUP
        bottom, top_y = min(bottom, outline.bottom), max(top_y, outline.top)
    cell, target = target, top
    return cell, pins, bottom, top_y


# The OTA's capacitors as one square unit a half, side in um as in the schematic: booster
# supplies, CMFB sensing and switched capacitors, output loads.
OTA_CAPACITOR_SIDES = {"CBP": 10, "CBN": 12, "CC": 8.5, "CL": 40}
REFRESH_SIDE = 10
OTA_CAPACITORS = [array([[name + half]], side, False)
                  for name, side in OTA_CAPACITOR_SIDES.items() for half in "PN"]


def until(x_target):
    def spacer(x, pins):
        assert x <= x_target, "the refresh capacitors overlap the PMOS switches"
        return db.DBox(x, 0, x_target - GAP_GROUP, 0)
    return spacer


rows = [
    row("ota_nmos", [group(sinks_and_cascodes, "VSS")]),
    row("ota_pmos", [group(tails, "VDD")]),
    row("ota_wells", [group(input_pair, "xota_TS"), group(pmos_cascode_p, "xota_TP"),
                      group(pmos_cascode_n, "xota_TN")] + OTA_CAPACITORS),
    row("switches_nmos", [group(switches_n, "VSS")]
        + [group(devices, bulk) for devices, bulk in refresh_groups]),
]
# Each refresh capacitor near the middle of its half's switches, where each of its two stubs
# keeps STUB_CLEAR from the switches' stubs of the other plate, so that both plates can share
# tracks in the channel. The N half's capacitor moves with its switches. The stub offsets are
# those of cap_array for a unit in its first row.
stubs = {plate: [(px, n) for px, _, n, _ in rows[-1][1] if n[:-1] in ("xota_CST", "xota_CSB")
                 and n[-1] == plate] for plate in "PN"}
offsets = {"xota_CST": REFRESH_SIDE * 0.25, "xota_CSB": REFRESH_SIDE + 0.4}
left = min(px for px, _ in stubs["P"])
middle = (left + max(px for px, _ in stubs["P"])) / 2 - REFRESH_SIDE / 2
for step in sorted(range(-60, 61), key=abs):
    x = snap(middle + 0.05 * step)
    if all(abs(x + offset - px) >= STUB_CLEAR for net, offset in offsets.items()
           for px, n in stubs["P"] if n[:-1] != net):
        break
else:
    raise SystemExit("no place for the refresh capacitors clears the switches' stubs")
refresh_x = {"P": x, "N": snap(x + min(px for px, _ in stubs["N"]) - left)}
rows += [
    row("switches_pmos", [group(switches_p, "VDD"), until(refresh_x["P"]),
                          array([["CSP"]], REFRESH_SIDE, False), until(refresh_x["N"]),
                          array([["CSN"]], REFRESH_SIDE, False)]),
    row("capacitors", [array(INPUT_ARRAY, 6.91), array([["CTP", "CTN"]], 2.09),
                       array(FEEDBACK_ARRAY, 15.65)]),
]


# CHANNELS
# Channel k lies under row k. Its lower half holds one track a net for the pins of row k-1
# that leave upwards, its upper half one track a net for the pins of row k that leave
# downwards. An island net with pins on both sides of a channel takes one track there, at the
# top of the lower half.
def pins_to(pins, base, net, direction):
    return [(px, base + py) for px, py, n, d in pins if n == net and d == direction]


# The virtual grounds, the plates that S3 and S5 join to them and the low-range plates,
# which float in the high range, keep an empty track either side.
SENSITIVE = ("XP", "XN", "PP", "PN", "RP", "RN", "ALP", "ALN")
# The outputs and feedback plates keep an empty track either side too, since a coupling
# between the two halves loads the OTA twice in the differential mode.
SPACED = ("OUTP", "OUTN", "FBP", "FBN")
# The CMFB control node gets a VSS shield either side and a trunk between VSS trunks.
SHIELDED = ("CMFB",)
# The plates of the CMFB's switched capacitors have one short track each, joining switches and
# capacitor in the channel between them, with no trunk. They keep an empty track either side.
# They used to run the length of the block with VSS shields, 150 fF a plate against its
# 200 fF capacitor. Before the shields, the CSBP track ran 54 fF beside CSTN, an extra sensing
# capacitor on one side that turned a sixth of the differential output into common mode.
REFRESH = ("xota_CSTP", "xota_CSBP", "xota_CSBN", "xota_CSTN")
# All wiring of the virtual grounds and of the floating plates of C1L adds to the capacitance
# on X. Their trunks stand right of the others, nearest the rows, with empty places between
# them, and their tracks lie nearest the row above. Every track with a trunk crosses all four
# trunks, so both halves see the same crossings. The plates of C1L keep a VSS shield either
# side of their tracks. The virtual grounds have none and keep two empty tracks either side.
# The trunks of C1L's plates stand left of those of X and 9 um from them. A trunk of ALP
# 3.5 um from that of XP added 2.6 fF to C1LP alone. Each of their tracks crosses both trunks
# of X, so each X sees its own and the other half's C1L plate alike.
ISLAND = ("XP", "XN", "ALP", "ALN")
UNSHIELDED = ("XP", "XN")
LOCAL = ISLAND + REFRESH
SPACE = [""] * 4
APART = [""] * 12
ISLAND_TRUNKS = [*SPACE, "ALP", *SPACE, "ALN", *APART, "XP", *SPACE, "", "", "XN", ""]


# Between two shared tracks the stubs rising to the upper one pass those falling to the lower
# one, so shared tracks are stacked in an order where no such stubs come within STUB_CLEAR.
# Where no order does, the nets last in LOCAL keep a track on each side.
def shared_order(shared, below, above):
    def clash(upper, lower):
        return any(abs(ux - dx) < STUB_CLEAR for ux, _, n, d in below if n == upper and d == "up"
                   for dx, _, m, e in above if m == lower and e == "down")
    ranked = [net for net in LOCAL if net in shared]
    for size in range(len(ranked), 0, -1):
        for chosen in itertools.combinations(ranked, size):
            for order in itertools.permutations(chosen):
                if not any(clash(order[j], order[i])
                           for i in range(len(order)) for j in range(i + 1, len(order))):
                    return list(order)
    return []


# Shared tracks of the N half's refresh plates lie in line with the P half's, which run beside
# them in the channel.
def track_slots(nets, shared=()):
    slots, placed = 0, {}
    for net in nets:
        twin = net[:-1] + "P"
        if net in REFRESH and net in shared and twin in shared and twin in placed:
            yield net, placed[twin]
            continue
        gap = PITCH if net in SENSITIVE + SPACED + SHIELDED + REFRESH else 0
        gap *= 2 if net in UNSHIELDED else 1
        placed[net] = slots + gap
        yield net, slots + gap
        slots += PITCH + 2 * gap


# A shared track of X with other tracks below it has a VSS track below, as far from it as the
# first track above the pair, so that both halves see VSS on their outer side alike.
tracks = []
guards = []
y = 0.0
bases = []
for k in range(len(rows) + 1):
    y += 1.0
    down = {n for _, _, n, d in rows[k][1] if d == "down"} if k < len(rows) else set()
    shared = set()
    if k > 0:
        _, pins, _, _ = rows[k - 1]
        up = {n for _, _, n, d in pins if d == "up"}
        shared = {n for n in up & down if n in LOCAL}
        start = y
        order = shared_order(shared, pins, rows[k][1]) if shared else []
        shared = set(order)
        below = sorted(up - shared)
        guard = ["VSS"] if below and order and order[0] in UNSHIELDED else []
        for net, offset in track_slots(below + guard + order, shared):
            if guard and net == "VSS":
                guards.append((start + offset, order[0]))
                continue
            tracks.append((net, start + offset, pins_to(pins, bases[k - 1], net, "up"),
                           net in shared))
            gap = PITCH * (2 if net in UNSHIELDED else 1)
            y = max(y, start + offset + PITCH + gap)
    if k == len(rows):
        break
    cell, pins, bottom, top_y = rows[k]
    start = y
    for net, offset in track_slots(sorted(down - shared, key=lambda n: (n in ISLAND, n))):
        tracks.append((net, start + offset, None, True))
        y = start + offset + PITCH
    # met3 keeps 1.2 um from a MIM bottom plate
    y += 1.5
    base = y - bottom
    bases.append(base)
    tracks = [(net, ty, (points or []) + pins_to(pins, base, net, "down") if open_ else points,
               False) for net, ty, points, open_ in tracks]
    y = base + top_y
tracks = [(net, ty, points) for net, ty, points, _ in tracks]

# TRUNKS, STUBS AND TRACKS
# Trunks in order of name, then the outputs and feedback plates with an empty place beside
# each, then the nets above between VSS trunks, so that no other trunk runs beside them and
# only VSS crosses their tracks.
track_count = {}
for net, _, _ in tracks:
    track_count[net] = track_count.get(net, 0) + 1
trunk_nets = sorted(net for net in track_count if track_count[net] > 1 or net in PORTS)
trunk_nets += [net for net in PORTS if net not in trunk_nets]
shielded_trunks = [net for net in SHIELDED if net in trunk_nets]
trunk_nets = [net for net in trunk_nets
              if net not in SENSITIVE + SPACED + SHIELDED + ISLAND + ("VSS",)]
for net in SPACED:
    trunk_nets += ["", net]
for net in shielded_trunks:
    trunk_nets += ["VSS", net]
for net in ("PN", "RN", "RP", "PP"):
    trunk_nets += ["VSS", net]
trunk_nets.append("VSS")
trunk_nets += ISLAND_TRUNKS
trunk_x = {}
for i, net in enumerate(trunk_nets):
    if net:
        trunk_x.setdefault(net, []).append(i * PITCH)

# Rows start right of the trunks.
row_x = len(trunk_nets) * PITCH + 1.5
for (cell, _, _, _), base in zip(rows, bases):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(row_x, base)))
tracks = [(net, ty, [(px + row_x, py) for px, py in points]) for net, ty, points in tracks]

# Stubs from above and below that meet a shared track within a via's reach share its via.
for net, ty, points in tracks:
    vias = []
    for px, py in sorted(points):
        if py > ty:
            box("m2", px - STUB / 2, ty - 0.2, px + STUB / 2, py)
        else:
            box("m2", px - STUB / 2, py, px + STUB / 2, ty + 0.2)
        near = [vx for vx in vias if abs(vx - px) < PITCH]
        if near:
            box("m2", min(near[0], px) - STUB / 2, ty - 0.2, max(near[0], px) + STUB / 2, ty + 0.2)
            continue
        via2(px, ty)
        vias.append(px)

# The tracks that the refresh plates' stubs cross run on past the N half's switches, so that
# both halves' stubs cross the same tracks.
k = next(i for i, (cell, *_) in enumerate(rows) if cell.name == "switches_nmos")
refresh_pins = [px + row_x for px, _, n, _ in rows[k][1] if n in REFRESH]
for i, (net, ty, points) in enumerate(tracks):
    if (net not in REFRESH and bases[k] < ty < bases[k + 1]
            and any(min(refresh_pins) <= px <= max(refresh_pins) for px, _ in points)):
        tracks[i] = (net, ty, points + [(max(refresh_pins) + PITCH, None)])

# A VSS track runs either side of each of those tracks, over its whole length.
shields = []
for net, ty, points in tracks:
    if net in SENSITIVE + SHIELDED and net not in UNSHIELDED:
        right = max(px for px, _ in points)
        shields += [("VSS", ty - PITCH, [(right, None)]), ("VSS", ty + PITCH, [(right, None)])]
for ty, net in guards:
    right = max(px for n, track_y, points in tracks if n == net and track_y > ty
                for px, _ in points)
    shields.append(("VSS", ty, [(right, None)]))
tracks += shields

for net, ty, points in tracks:
    xs = [px for px, _ in points]
    for x in trunk_x.get(net, []):
        xs.append(x)
        via3(x, ty)
    if len(xs) < 2:
        print("net with one pin:", net)
    box("m3", min(xs) - 0.2, ty - TRACK / 2, max(xs) + 0.2, ty + TRACK / 2)

all_y = [ty for _, ty, _ in tracks]
for net, xs in trunk_x.items():
    ys = [ty for n, ty, _ in tracks if n == net] or [min(all_y)]
    for x in xs:
        box("m4", x - 0.2, min(ys) - 0.2, x + 0.2, max(max(ys), min(ys) + 1.0) + 0.2)
    if net in PORTS:
        top.shapes(index["m4_label"]).insert(db.DText(net, db.DTrans(xs[0], min(ys))))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(OUTPUT, options)
bbox = top.dbbox()
print(f"cds_integrator {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
