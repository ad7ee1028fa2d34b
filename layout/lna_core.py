# lna_core: KLayout layout of the cascode LNA core, each device the kit's SG13_dev PCell sized
# from the sizing file, with the kit's rules read by name from its technology file.
# From the top: CIN, CEX, the guard ring around M1 M2 M4 M3, and COUT; two channels of Metal4
# tracks; the enable logic, RB, CDCAS and CDBIAS. Metal1 stays local and Metal2 joins neighbours;
# Metal3 runs vertical, Metal4 horizontal, Metal5 and TopMetal1 carry the MIMs and the RF nets.
# A net check at the end refuses routed shapes of two nets that come too close.

import json
import math
import os
import re

import pya

# ----------------------------------------------------------------------------- kit


def kit_klayout():
    """The kit's klayout folder: KLAYOUT_PATH (as the Makefile sets it), else $PDK_ROOT."""
    for path in os.environ.get("KLAYOUT_PATH", "").split(":"):
        if path and os.path.isfile(os.path.join(path, "tech", "sg13g2.lyp")):
            return path
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


KIT = kit_klayout()
with open(os.path.join(KIT, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")) as f:
    TECH = json.load(f)["techParams"]


def rule(name):
    return float(TECH[name])


# kit layer map, from sg13g2.lyp
with open(os.path.join(KIT, "tech", "sg13g2.lyp")) as f:
    LAYERS = {m.group(1): tuple(int(v) for v in m.group(2).split("/"))
              for m in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+/\d+)[^<]*</source>", f.read())}

GRID = rule("grid")        # manufacturing grid
CNT_A = rule("Cnt_a")      # Cnt.a   Cont size
CNT_B = rule("Cnt_b")      # Cnt.b   Cont space
CNT_C = rule("Cnt_c")      # Cnt.c   Activ enclosure of Cont
CNT_D = rule("Cnt_d")      # Cnt.d   GatPoly enclosure of Cont
CNT_E = rule("Cnt_e")      # Cnt.e   Cont on GatPoly space to Activ
GAT_D = rule("Gat_d")      # Gat.d   GatPoly space to Activ
PSD_C1 = rule("pSD_c1")    # pSD.c1  pSD enclosure of P+Activ in PWell
PSD_D1 = rule("pSD_d1")    # pSD.d1  pSD space to N+Activ in NWell
PSD_I = rule("pSD_i")      # pSD.i   pSD enclosure of a PFET gate (the pMOS PCell's pSD edge)
PSD_J = rule("pSD_j")      # pSD.j   pSD space to NFET gate
NW_C = rule("NW_c")        # NW.c    NWell enclosure of P+Activ
NW_D = rule("NW_d")        # NW.d    NWell space to N+Activ
NW_E = rule("NW_e")        # NW.e    NWell enclosure of the N+Activ of an NWell tie
NW_F = rule("NW_f")        # NW.f    NWell space to a substrate tie
M1_B = rule("M1_b")        # M1.b    Metal1 space
M1_C1 = rule("M1_c1")      # M1.c1   Metal1 endcap enclosure of Cont
M1_D = rule("M1_d")        # M1.d    Metal1 area
M1_E = rule("M1_e")        # M1.e    Metal1 space next to a wide line
M1_E_W = rule("M1_e_w")    # M1.e    the width above which a Metal1 line is wide
MN_B = rule("Mn_b")        # Mn.b    Metal2-5 space
MN_C1 = rule("Mn_c1")      # Mn.c1   Metal2-5 endcap enclosure of the via below
MN_D = rule("Mn_d")        # Mn.d    Metal2-5 area
MN_E = rule("Mn_e")        # Mn.e    Metal2-5 space next to a wide line
MN_E_W = rule("Mn_e_w")    # Mn.e    the width above which a Metal2-5 line is wide
MN_F = rule("Mn_f")        # Mn.f    Metal2-5 space next to a line wider than 10 um
V1_A = rule("V1_a")        # V1.a    Via1 size
V1_B = rule("V1_b")        # V1.b    Via1 space
V1_B1 = rule("V1_b1")      # V1.b1   Via1 space in arrays over 3 x 3
V1_C1 = rule("V1_c1")      # V1.c1   Metal1 endcap enclosure of Via1
VN_A = rule("Vn_a")        # Vn.a    Via2-4 size
VN_B = rule("Vn_b")        # Vn.b    Via2-4 space
VN_B1 = rule("Vn_b1")      # Vn.b1   Via2-4 space in arrays over 3 x 3
VN_C1 = rule("Vn_c1")      # Vn.c1   Metal2-4 endcap enclosure of the via above
TV1_A = rule("TV1_a")      # TV1.a   TopVia1 size
TV1_B = rule("TV1_b")      # TV1.b   TopVia1 space
TV1_C = rule("TV1_c")      # TV1.c   Metal5 enclosure of TopVia1
TV1_D = rule("TV1_d")      # TV1.d   TopMetal1 enclosure of TopVia1
TM1_A = rule("TM1_a")      # TM1.a   TopMetal1 width
TM1_B = rule("TM1_b")      # TM1.b   TopMetal1 space
MIM_C = rule("Mim_c")      # MIM.c   Metal5 enclosure of MIM
MIM_E = rule("Mim_e")      # MIM.e   TopMetal1 space to MIM

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut between METALS[i] and METALS[i+1]: name, size, space, space in big arrays, enclosure below, above
CUTS = [("Via1", V1_A, V1_B, V1_B1, V1_C1, MN_C1),
        ("Via2", VN_A, VN_B, VN_B1, VN_C1, MN_C1),
        ("Via3", VN_A, VN_B, VN_B1, VN_C1, MN_C1),
        ("Via4", VN_A, VN_B, VN_B1, VN_C1, MN_C1),
        ("TopVia1", TV1_A, TV1_B, TV1_B, TV1_C, TV1_D)]
MIN_SPACE = {"Metal1": M1_B, "Metal2": MN_B, "Metal3": MN_B, "Metal4": MN_B, "Metal5": MN_B,
             "TopMetal1": TM1_B}
WIDE_SPACE = {"Metal1": M1_E, "Metal2": MN_E, "Metal3": MN_E, "Metal4": MN_E, "Metal5": MN_E,
              "TopMetal1": TM1_B}
MIN_AREA = {"Metal1": M1_D, "Metal2": MN_D, "Metal3": MN_D, "Metal4": MN_D, "Metal5": MN_D}

# floorplan widths and gaps
VIA_PAD = V1_A + 2 * V1_C1              # a Metal1-4 pad that holds one via with its endcaps
RF_STRAP = 2 * VIA_PAD                  # gate and source straps of the RF devices: two via rows
COLUMN = VIA_PAD                        # a Metal3 column
TRACK = 2 * VIA_PAD                     # a Metal4 track
TRACK_GAP = 2 * MN_E                    # between tracks, and between a track and a Metal5 pad
JOG = RF_STRAP                          # a Metal2 jog between two neighbouring devices
ROW_GAP = JOG + 2 * MN_E + 2 * VIA_PAD  # between two devices of a row: a jog or a column with its spaces
RING_W = CNT_A + 2 * CNT_C              # guard-ring Activ and Metal1 width
RING_GAP = PSD_J + PSD_C1 + M1_E        # from the devices to the ring's Activ
TAP_H = CNT_A + 2 * CNT_C               # p-tap and n-tap rail Activ height
TM1_PAD = TV1_A + 2 * TV1_D             # a TopMetal1 pad that holds one TopVia1
M5_PAD = TV1_A + 2 * TV1_C              # a Metal5 pad that holds one TopVia1
RF_TM1 = 2 * TM1_A                      # TopMetal1 width of the RF routes
# The tap rail under a row whose Activ starts at y = 0 keeps pSD.j + pSD.c1 from an nFET gate
# and pSD.d1 from a pFET's pSD; its Metal1 top follows from Cnt.c and M1.c1.
TAP_TOP = -max(PSD_J + PSD_C1, PSD_I + PSD_D1)
RAIL_TOP = TAP_TOP - CNT_C + M1_C1


def snap(v):
    return round(v / GRID) * GRID


def snap_up(v):
    return math.ceil(v / GRID - 1e-6) * GRID


# ----------------------------------------------------------------------------- boxes (um tuples)


def B(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return B(b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


def move(b, x, y):
    return B(b[0] + x, b[1] + y, b[2] + x, b[3] + y)


def hull(*boxes):
    return B(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def cx(b):
    return (b[0] + b[2]) / 2


def cy(b):
    return (b[1] + b[3]) / 2


def width(b):
    return b[2] - b[0]


def height(b):
    return b[3] - b[1]


def at_least(b, w, h):
    """b grown about its centre to at least w x h."""
    dx = max(0.0, snap_up((w - width(b)) / 2))
    dy = max(0.0, snap_up((h - height(b)) / 2))
    return B(b[0] - dx, b[1] - dy, b[2] + dx, b[3] + dy)


def starts(lo, hi, size, space):
    """Start points of as many cuts of size `size` at `space` as fit in [lo, hi], centred."""
    n = int((hi - lo + space + 1e-6) // (size + space))
    if n < 1:
        return []
    used = n * size + (n - 1) * space
    first = snap(lo + (hi - lo - used) / 2)
    return [snap(first + i * (size + space)) for i in range(n)]


# ----------------------------------------------------------------------------- drawing


class Drawer:
    """Draws into one cell and remembers the net of each routed shape, for the net check at the end."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.nets = []  # (metal, box, net)
        self.labels = []

    def layer(self, name):
        return self.layout.layer(*LAYERS[name if "." in name else name + ".drawing"])

    def rect(self, name, b, net=None):
        b = B(*b)
        self.cell.shapes(self.layer(name)).insert(pya.DBox(*b))
        if net is not None and name in METALS:
            self.nets.append((name, b, net))
        return b

    def polygon(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def cuts(self, level, b, net=None):
        """Fill box b (the overlap of the two metals) with the cuts of CUTS[level], each enclosed as
        the rules of both metals ask. Returns the cut boxes."""
        name, size, space, space_big, below, above = CUTS[level]
        enc = max(below, above)
        xs = starts(b[0] + enc, b[2] - enc, size, space)
        ys = starts(b[1] + enc, b[3] - enc, size, space)
        if len(xs) > 3 and len(ys) > 3:  # V*.b1: arrays over 3 x 3 take the wider space
            xs = starts(b[0] + enc, b[2] - enc, size, space_big)
            ys = starts(b[1] + enc, b[3] - enc, size, space_big)
        if not xs or not ys:
            raise RuntimeError(f"no {name} fits in {b} (net {net})")
        out = []
        for x in xs:
            for y in ys:
                out.append(self.rect(name, (x, y, x + size, y + size)))
        return out

    def stack(self, b, lo, hi, net):
        """Metal pads on METALS[lo..hi] over box b, joined by cut arrays. Each pad is at least the
        metal's width and area and encloses its cuts."""
        for level in range(lo, hi + 1):
            metal = METALS[level]
            pad = b
            if metal == "TopMetal1":
                pad = at_least(pad, TM1_A, TM1_A)
            elif metal == "Metal5" and hi == METALS.index("TopMetal1"):
                pad = at_least(pad, M5_PAD, M5_PAD)
            else:
                pad = at_least(pad, VIA_PAD, VIA_PAD)
                if metal in MIN_AREA and width(pad) * height(pad) < MIN_AREA[metal]:
                    pad = at_least(pad, width(pad), snap_up(MIN_AREA[metal] / width(pad)))
            self.rect(metal, pad, net)
        for level in range(lo, hi):
            self.cuts(level, at_least(b, VIA_PAD, VIA_PAD) if level < 4 else at_least(b, TM1_PAD, TM1_PAD), net)

    def label(self, metal, b, text):
        """A pin: the kit's pin shape over b and a text at its centre, on `metal`."""
        self.cell.shapes(self.layer(metal + ".pin")).insert(pya.DBox(*b))
        self.cell.shapes(self.layer(metal + ".text")).insert(pya.DText(text, pya.DTrans(cx(b), cy(b))))
        self.labels.append(text)


def too_close(metal, a, b):
    """True when two boxes of different nets on one metal overlap or are closer than the rules allow."""
    gap_x = max(a[0] - b[2], b[0] - a[2])
    gap_y = max(a[1] - b[3], b[1] - a[3])
    if gap_x < 0 and gap_y < 0:
        return True
    gap = math.hypot(max(gap_x, 0), max(gap_y, 0))
    limit = M1_E_W if metal == "Metal1" else MN_E_W
    wide = min(width(a), height(a)) > limit or min(width(b), height(b)) > limit
    return gap < (WIDE_SPACE if wide else MIN_SPACE)[metal] - 1e-6


def check_nets(drawer):
    """The routed shapes of two nets never touch or come within the spacing of their metal."""
    clashes = []
    shapes = sorted(drawer.nets, key=lambda s: s[1][0])
    for i, (metal, a, net_a) in enumerate(shapes):
        for metal_b, b, net_b in shapes[i + 1:]:
            if b[0] > a[2] + TM1_B:  # sorted by left edge: nothing further right can be close
                break
            if metal_b == metal and net_a != net_b and too_close(metal, a, b):
                clashes.append(f"{metal}: {net_a} {a} and {net_b} {b}")
    if clashes:
        raise RuntimeError("routed nets clash:\n  " + "\n  ".join(clashes))


# ----------------------------------------------------------------------------- devices


def um(v):
    return f"{round(v, 4):g}u"


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} is missing: set KLAYOUT_PATH to {KIT}")
    return cell


def boxes(layout, cell, name):
    """Merged shapes of a layer in a cell, as um boxes sorted by x."""
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name + ".drawing"]))).merged()
    return sorted((B(*(lambda d: (d.left, d.bottom, d.right, d.top))(p.bbox().to_dtype(layout.dbu)))
                   for p in region.each()), key=lambda b: (b[0], b[1]))


class Device:
    """A device cell dev_<NAME> holding the kit PCell and its hookup; ports in the top cell's um."""

    def __init__(self, layout, dev):
        self.name = dev["name"]
        self.pins = dev["pins"]
        self.cell = layout.create_cell("dev_" + self.name)
        self.draw = Drawer(layout, self.cell)
        self.ports = {}
        self.x = self.y = 0.0

    def place(self, top, x, y):
        self.x, self.y = snap(x), snap(y)
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.x, self.y)))
        return self

    def port(self, key):
        return move(self.ports[key], self.x, self.y)

    def bbox(self):
        b = self.cell.dbbox()
        return move((b.left, b.bottom, b.right, b.top), self.x, self.y)


def mos(layout, dev, rail=None, strap=VIA_PAD, g_ext=(0.0, 0.0), d_ext=(0.0, 0.0)):
    """An sg13_lv_nmos or sg13_lv_pmos with Metal2 ports: G above the fingers, D across the drain
    strips, and S below, or else the source strips run down onto a tap rail whose Metal1 top is at
    y = rail."""
    d = Device(layout, dev)
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[dev["type"]]
    nf = int(dev["nf"])
    pc = pcell(layout, kind, {"w": um(dev["wf_um"] * nf), "l": um(dev["l_um"]), "ng": str(nf)})
    d.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    strips = boxes(layout, pc, "Metal1")
    polys = boxes(layout, pc, "GatPoly")
    act = hull(*boxes(layout, pc, "Activ"))
    if len(strips) != nf + 1 or len(polys) != nf:
        raise RuntimeError(f"{d.name}: the {kind} PCell drew {len(strips)} strips and {len(polys)} gates for ng={nf}")
    src, drn = strips[0::2], strips[1::2]
    w = d.draw
    d.act, d.kind = act, kind
    # TAP_TOP assumes the PCell's Activ at y = 0 and a pMOS's pSD where the rules put it
    if act[1] != 0.0 or (kind == "pmos" and hull(*boxes(layout, pc, "pSD"))[1] < TAP_TOP + PSD_D1 - 1e-6):
        raise RuntimeError(f"{d.name}: the {kind} PCell's Activ or pSD is not where TAP_TOP expects it")

    # drain vias and bus
    vias = []
    for s in drn:
        ys = starts(s[1] + V1_C1, s[3] - V1_C1, V1_A, V1_B) or [snap(cy(s) - V1_A / 2)]
        x0 = snap(cx(s) - V1_A / 2)
        col = [w.rect("Via1", (x0, y, x0 + V1_A, y + V1_A)) for y in ys]
        pad = grow(hull(*col), V1_C1)
        w.rect("Metal1", at_least(pad, width(pad), snap_up(M1_D / width(pad))))  # M1.d
        vias += col
    m1 = hull(*strips, *(grow(v, V1_C1) for v in vias))
    dbus = grow(hull(*vias), MN_C1)
    dbus = B(dbus[0] - d_ext[0], dbus[1], dbus[2] + d_ext[1], dbus[3])
    dbus = at_least(dbus, snap_up(MN_D / height(dbus)), height(dbus))  # Mn.d
    d.ports["D"] = w.rect("Metal2", dbus, d.pins["d"])

    # gate strap and port
    g_y0 = m1[3] + M1_E
    g_y1 = max(g_y0 + CNT_A + 2 * M1_C1, max(g_y0, dbus[3] + MN_E) + strap)  # Via1 rows where M1 and M2 overlap
    span = polys[-1][2] - polys[0][0]
    pe = max(0.0, snap_up((CNT_A + 2 * CNT_D - span) / 2))  # Cnt.d: the strap holds one contact
    cont_y = g_y0 + M1_C1
    poly = B(polys[0][0] - pe, cont_y - CNT_D, polys[-1][2] + pe, cont_y + CNT_A + CNT_D)
    if poly[1] - act[3] < GAT_D or cont_y - act[3] < CNT_E:
        raise RuntimeError(f"{d.name}: gate strap too close to Activ")
    w.rect("GatPoly", poly)
    for p in polys:  # a finger shorter than the strap (the PCell's narrow-finger dogbone) is drawn up to it
        if p[3] < poly[1] + GRID:
            w.rect("GatPoly", (p[0], p[3] - 2 * GRID, p[2], poly[1] + 2 * GRID))
    for x in starts(poly[0] + CNT_D, poly[2] - CNT_D, CNT_A, CNT_B):
        w.rect("Cont", (x, cont_y, x + CNT_A, cont_y + CNT_A))
    gx0 = min(poly[0], cx(poly) - VIA_PAD / 2) - g_ext[0]
    gx1 = max(poly[2], cx(poly) + VIA_PAD / 2) + g_ext[1]
    w.rect("Metal1", (gx0, g_y0, gx1, g_y1))
    gate = B(gx0, dbus[3] + MN_E, gx1, g_y1)
    gate = at_least(gate, snap_up(MN_D / height(gate)), height(gate))  # Mn.d
    w.cuts(0, B(max(gate[0], gx0), max(gate[1], g_y0), min(gate[2], gx1), gate[3]))
    d.ports["G"] = w.rect("Metal2", gate, d.pins["g"])

    # source rail or bus
    sx0, sx1 = src[0][0], src[-1][2]
    if rail is not None:
        for s in src:
            w.rect("Metal1", (s[0], rail - GRID, s[2], s[1] + GRID))
        d.ports["rail"] = B(sx0, rail, sx1, rail)
    else:
        s_y1 = m1[1] - M1_E
        s_y0 = min(s_y1, dbus[1] - MN_E) - strap  # Via1 rows where the bus and the Metal2 strap overlap
        bus = B(min(sx0, (sx0 + sx1) / 2 - VIA_PAD / 2), s_y0, max(sx1, (sx0 + sx1) / 2 + VIA_PAD / 2), s_y1)
        for s in src:
            w.rect("Metal1", (s[0], s_y1 - GRID, s[2], s[1] + GRID))
        w.rect("Metal1", bus)
        sm2 = B(bus[0], s_y0, bus[2], dbus[1] - MN_E)
        w.cuts(0, B(sm2[0], sm2[1], sm2[2], min(sm2[3], s_y1)))
        d.ports["S"] = w.rect("Metal2", sm2, d.pins["s"])
    return d


def cmim(layout, dev):
    """A cap_cmim of w_um x l_um: top plate (TopMetal1) is pin "top", bottom plate (Metal5) "bot"."""
    d = Device(layout, dev)
    pc = pcell(layout, "cmim", {"w": um(dev["w_um"]), "l": um(dev["l_um"])})
    d.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    d.ports["MIM"] = hull(*boxes(layout, pc, "MIM"))
    d.ports["top"] = hull(*boxes(layout, pc, "TopMetal1"))
    d.ports["bot"] = hull(*boxes(layout, pc, "Metal5"))
    return d


def rppd(layout, dev):
    """An rppd of w_um x l_um with b bends; its two Metal1 contact pads are ports "lo" and "hi"."""
    d = Device(layout, dev)
    pc = pcell(layout, "rppd", {"w": um(dev["w_um"]), "l": um(dev["l_um"]), "b": str(int(dev["b"]))})
    d.cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    pads = sorted(boxes(layout, pc, "Metal1"), key=lambda b: b[1])
    d.ports["lo"], d.ports["hi"] = pads[0], pads[-1]
    d.ports["body"] = hull(*boxes(layout, pc, "pSD"))
    return d


# ----------------------------------------------------------------------------- routing


def column(w, x, y_from, y_to, net, port=None, track=None, via=True):
    """A Metal3 column at x from y_from to y_to, with a Via2 onto the Metal2 port at its start (none
    when via is False: the port is a stack's Metal3 pad) and a Via3 onto the Metal4 track at its end."""
    col = B(x - COLUMN / 2, min(y_from, y_to), x + COLUMN / 2, max(y_from, y_to))
    if port is not None:
        y = min(max(y_from, port[1] + COLUMN / 2), port[3] - COLUMN / 2)
        pad = B(x - COLUMN / 2, y - COLUMN / 2, x + COLUMN / 2, y + COLUMN / 2)
        col = hull(col, pad)
        if via:
            w.cuts(1, pad, net)
        if not (port[0] <= pad[0] + 1e-6 and pad[2] <= port[2] + 1e-6):
            raise RuntimeError(f"{net}: column at x={x} misses its Metal2 port {port}")
    if track is not None:
        pad = B(x - COLUMN / 2, track[1], x + COLUMN / 2, track[3])
        col = hull(col, pad)
        w.cuts(2, pad, net)
    w.rect("Metal3", col, net)
    return col


def tap(w, b, net, nwell=False):
    """A tap rail: Activ b with a row of contacts under Metal1; pSD over it for a substrate tie,
    none (n+) for an NWell tie."""
    w.rect("Activ", b)
    if not nwell:
        w.rect("pSD", grow(b, PSD_C1))
    y = snap(cy(b) - CNT_A / 2)
    for x in starts(b[0] + CNT_C, b[2] - CNT_C, CNT_A, CNT_B):
        w.rect("Cont", (x, y, x + CNT_A, y + CNT_A))
    return w.rect("Metal1", B(b[0] + CNT_C - M1_C1, y - M1_C1, b[2] - CNT_C + M1_C1, y + CNT_A + M1_C1), net)


def draw_guard_ring(w, inner, net, vss_track):
    """A closed p-tap guard ring around box `inner`: Activ, pSD, a row of contacts and Metal1, all
    RING_W wide; tied to the VSS track by a Metal3 column from the side that faces the track."""
    outer = grow(inner, RING_W)
    ring = pya.Region(pya.DBox(*outer).to_itype(w.layout.dbu)) - pya.Region(pya.DBox(*inner).to_itype(w.layout.dbu))
    w.polygon("Activ", ring)
    psd = (pya.Region(pya.DBox(*grow(outer, PSD_C1)).to_itype(w.layout.dbu))
           - pya.Region(pya.DBox(*grow(inner, -PSD_C1)).to_itype(w.layout.dbu)))
    w.polygon("pSD", psd)
    w.polygon("Metal1", ring)

    # contacts along each side
    for side in (B(outer[0], outer[1], outer[2], inner[1]), B(outer[0], inner[3], outer[2], outer[3])):
        w.nets.append(("Metal1", side, net))
        y = snap(cy(side) - CNT_A / 2)
        for x in starts(side[0] + CNT_C, side[2] - CNT_C, CNT_A, CNT_B):
            w.rect("Cont", (x, y, x + CNT_A, y + CNT_A))
    for side in (B(outer[0], inner[1], inner[0], inner[3]), B(inner[2], inner[1], outer[2], inner[3])):
        w.nets.append(("Metal1", side, net))
        x = snap(cx(side) - CNT_A / 2)
        for y in starts(side[1] + CNT_B, side[3] - CNT_B, CNT_A, CNT_B):
            w.rect("Cont", (x, y, x + CNT_A, y + CNT_A))
    # tie to the VSS track
    x = inner[0] + VIA_PAD
    y = cy((0, inner[3], 0, outer[3])) if vss_track[1] > inner[3] else cy((0, outer[1], 0, inner[1]))
    via = w.rect("Via1", B(x - V1_A / 2, y - V1_A / 2, x + V1_A / 2, y + V1_A / 2))
    pad = w.rect("Metal2", at_least(grow(via, MN_C1), VIA_PAD, snap_up(MN_D / VIA_PAD)), net)
    column(w, x, y, vss_track[3] if vss_track[1] > inner[3] else vss_track[1], net, port=pad, track=vss_track)


# ----------------------------------------------------------------------------- the core


def register(w, device, keys):
    """Put a device's ports, with their nets, into the top cell's net check."""
    for key, metal, pin in keys:
        w.nets.append((metal, device.port(key), device.pins[pin]))


def build(sizing_path, out_path):
    with open(sizing_path) as f:
        sizing = json.load(f)
    devs = {d["name"]: d for d in sizing["devices"]}

    def net(dev, pin):
        return devs[dev]["pins"][pin]

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(sizing["name"])
    w = Drawer(layout, top)
    mos_ports = [("G", "Metal2", "g"), ("D", "Metal2", "d")]

    # ---------------- band 1: RF row
    m1 = mos(layout, devs["M1"], strap=RF_STRAP)
    m2 = mos(layout, devs["M2"], strap=RF_STRAP, g_ext=(0.0, ROW_GAP / 2))
    m4 = mos(layout, devs["M4"], g_ext=(ROW_GAP / 2, 0.0))
    m3 = mos(layout, devs["M3"], rail=RAIL_TOP, g_ext=(ROW_GAP / 2, 0.0))
    x = 0.0
    for d in (m1, m2, m4, m3):
        d.place(top, x - d.act[0], 0.0)
        x = d.bbox()[2] + ROW_GAP
    for d in (m1, m2, m4):
        register(w, d, mos_ports + [("S", "Metal2", "s")])
    register(w, m3, mos_ports)
    # M3's p-tap source rail
    vss = net("M3", "s")
    rail_box = B(m3.port("rail")[0] - CNT_C, TAP_TOP - TAP_H, m3.bbox()[2] + ROW_GAP, TAP_TOP)
    rail = tap(w, rail_box, vss)

    def jog_join(left, right, left_port, right_port, n):
        """Metal2 from the left device's port, down or up a jog in the gap, into the right one's."""
        a, b = left.port(left_port), right.port(right_port)
        jog = B(left.bbox()[2] + MN_E, b[1], left.bbox()[2] + MN_E + JOG, a[3])
        w.rect("Metal2", B(a[2] - GRID, a[1], jog[2], a[3]), n)
        w.rect("Metal2", jog, n)
        w.rect("Metal2", B(jog[0], b[1], b[0] + GRID, b[3]), n)

    # MID from M1 to M2
    mid = net("M1", "d")
    jog_join(m1, m2, "D", "S", mid)
    # VCAS, M2 and M4 gates
    vcas = net("M2", "g")
    g2, g4 = m2.port("G"), m4.port("G")
    vcas_join = w.rect("Metal2", B(g2[2] - GRID, min(g2[1], g4[1]), g4[0] + GRID, max(g2[3], g4[3])), vcas)
    # MIRD from M4 to M3
    mird = net("M3", "d")
    jog_join(m4, m3, "S", "D", mird)
    # DRN up to TopMetal1
    drn = net("M2", "d")
    dbus = m2.port("D")
    w.stack(dbus, 1, 5, drn)

    # guard ring box, drawn later
    inner = grow(hull(m1.bbox(), m2.bbox(), m4.bbox(), m3.bbox(), rail_box), RING_GAP)
    ring_outer = grow(inner, RING_W)

    # CEX left of the ring
    g1, src = net("CEX", "top"), net("CEX", "bot")
    g_port, s_port = m1.port("G"), m1.port("S")
    y_g = cy(g_port)
    cex = cmim(layout, devs["CEX"])
    stack_x1 = ring_outer[0] - TRACK_GAP
    stack_x0 = stack_x1 - 2 * TM1_PAD
    g_tm1 = B(0, y_g - RF_TM1 / 2, 0, y_g + RF_TM1 / 2)
    # CEX's MIM reaches over the G1 TopMetal1 and the band's top; its Metal5 clears G1's Metal5 pad.
    mim_top = max(ring_outer[3] - MIM_C, g_tm1[3] + MIM_E)
    cex.place(top, stack_x0 - MN_E - cex.ports["bot"][2], mim_top - cex.ports["MIM"][3])
    if not (cex.port("MIM")[1] + MIM_E < min(g_tm1[1], s_port[1])):
        raise RuntimeError("CEX is too short to reach M1's gate and source levels")
    register(w, cex, [("top", "TopMetal1", "top"), ("bot", "Metal5", "bot")])
    # SRC from CEX to M1
    src_y = (max(s_port[3] - RF_TM1, ring_outer[1]), s_port[3])  # the feed reaches down to the ring's bottom
    src_m5 = w.rect("Metal5", B(cex.port("bot")[2] - GRID, src_y[0], stack_x1, src_y[1]), src)
    src_x0 = stack_x0 + COLUMN + MN_E  # clear of the G1 column that passes down the stack's left edge
    w.stack(B(src_x0, src_y[0], stack_x1, src_y[1]), 1, 4, src)
    w.rect("Metal2", B(src_x0, s_port[1], s_port[0] + GRID, s_port[3]), src)
    # Double M1's gate and source straps and their feeds on Metal3, for less series resistance at
    # the input.
    w.stack(s_port, 1, 2, src)
    w.rect("Metal3", B(src_x0, s_port[1], s_port[0] + GRID, s_port[3]), src)
    # G1 from CEX to M1
    g_stack = B(stack_x0, g_port[1], stack_x1, g_port[3])
    w.rect("TopMetal1", B(cex.port("top")[2] - GRID, g_tm1[1], stack_x1, g_tm1[3]), g1)
    w.stack(g_stack, 1, 4, g1)
    w.stack(B(stack_x0, y_g - TM1_PAD / 2, stack_x1, y_g + TM1_PAD / 2), 4, 5, g1)
    w.rect("Metal2", B(stack_x0, g_port[1], g_port[0] + GRID, g_port[3]), g1)
    w.stack(g_port, 1, 2, g1)
    w.rect("Metal3", B(stack_x0, g_port[1], g_port[0] + GRID, g_port[3]), g1)

    # CIN left of CEX
    cin = cmim(layout, devs["CIN"])
    cin_x = cex.port("bot")[0] - (TM1_B + max(TM1_A, TM1_PAD) + MN_F) - cin.ports["bot"][2]
    cin.place(top, cin_x, cex.port("MIM")[3] - cin.ports["MIM"][3])
    register(w, cin, [("top", "TopMetal1", "top"), ("bot", "Metal5", "bot")])

    # G1 bridge to CEX
    over = (max(cin.port("MIM")[1], cex.port("MIM")[1]) + MIM_E, min(cin.port("MIM")[3], cex.port("MIM")[3]) - MIM_E)
    bridge_x0 = cin.port("top")[2] + TM1_B
    bridge_x1 = bridge_x0 + max(TM1_A, TM1_PAD)
    w.rect("Metal5", B(cin.port("bot")[2] - GRID, over[0], bridge_x1, over[1]), g1)
    w.stack(B(bridge_x0, over[0], bridge_x1, over[1]), 4, 5, g1)
    w.rect("TopMetal1", B(bridge_x0, over[0], cex.port("top")[0] + GRID, over[1]), g1)

    drn_y = (cy(dbus) - RF_TM1 / 2, cy(dbus) + RF_TM1 / 2)  # DRN's TopMetal1 route to COUT, placed last

    # ---------------- channels of Metal4 tracks: A, under the ring, takes the ring's columns; B,
    # under A, takes band 3's columns and caps; a few columns at the left join the two. No ring
    # column reaches B and no band 3 column reaches A, so their x never clash.
    ibias = net("M4", "d")
    chan = {"A": [ibias, vcas, vss], "B": [g1, ibias, vcas, vss]}
    track_y = {}
    y = ring_outer[1] - TRACK_GAP
    for c in ("A", "B"):
        for n in chan[c]:
            track_y[c, n] = (y - TRACK, y)
            y -= TRACK + TRACK_GAP
    # Lower the channels where needed: the caps' TopMetal1 pads on B's IBIAS and VCAS tracks must
    # keep TM1.b from the DRN route above.
    low = drn_y[0] - TM1_B - (max(TM1_A, TM1_PAD) + TRACK) / 2 - track_y["B", ibias][1]
    if low < 0:
        track_y = {k: (a + low, b + low) for k, (a, b) in track_y.items()}
    channel_bottom = track_y["B", vss][0]
    ends = {k: [] for k in track_y}  # x of everything on each track; the tracks are drawn last

    def track(c, n):
        return B(-1e4, track_y[c, n][0], 1e4, track_y[c, n][1])

    def drop(x, y_from, n, port, c, via=True):
        """A column from a Metal2 port at (x, y_from) to net n's track in channel c."""
        ends[c, n].append(x)
        tb = track(c, n)
        column(w, x, y_from, tb[3] if y_from < tb[1] else tb[1], n, port=port, track=tb, via=via)

    # ring columns to channel A
    drop(cx((g2[2], 0, g4[0], 0)), cy(vcas_join), vcas, vcas_join, "A")
    d4 = m4.port("D")
    drop(d4[2] - COLUMN / 2, cy(d4), ibias, d4, "A")
    g3 = m3.port("G")
    drop(g3[0] + COLUMN / 2, cy(g3), ibias, g3, "A")
    # M3's rail to VSS
    rx = rail[2] - VIA_PAD / 2
    via = w.rect("Via1", B(rx - V1_A / 2, cy(rail) - V1_A / 2, rx + V1_A / 2, cy(rail) + V1_A / 2))
    rpad = w.rect("Metal2", at_least(grow(via, MN_C1), VIA_PAD, snap_up(MN_D / VIA_PAD)), vss)
    drop(rx, cy(rpad), vss, rpad, "A")

    draw_guard_ring(w, inner, vss, track("A", vss))
    ends["A", vss].append(inner[0] + VIA_PAD)

    # G1 down to channel B
    x = stack_x0 + COLUMN / 2
    drop(x, y_g, g1, g_stack, "B", via=False)
    # channel joins, A to B
    for n in chan["A"]:
        x += COLUMN + MN_B
        a, b = track("A", n), track("B", n)
        w.cuts(2, B(x - COLUMN / 2, a[1], x + COLUMN / 2, a[3]), n)
        column(w, x, a[3], b[1], n, track=b)
        ends["A", n].append(x)
        ends["B", n].append(x)
    if x + COLUMN + MN_B > inner[0] + VIA_PAD:
        raise RuntimeError("no room for the channel joins left of the ring's VSS column")

    # ---------------- band 3, under the channel: enable logic, RB, CDCAS, CDBIAS
    vdd, en, enb = net("MPSW", "s"), net("MNEN", "d"), net("MPINV", "d")
    order = ["MPSW", "MPINV", "MNINV", "MNEN", "MNCAS", "MNG1", "MNBIAS"]
    side = VIA_PAD + ROW_GAP / 2  # each device's gate port reaches left, its drain port right
    # local tracks of the logic
    local = {}
    y = channel_bottom - TRACK_GAP
    for n in (vdd, en, enb):
        local[n] = B(-1e4, y - TRACK, 1e4, y)
        y -= TRACK + TRACK_GAP
    logic = {}
    for name in order:
        d = logic[name] = mos(layout, devs[name], rail=RAIL_TOP, g_ext=(side, 0.0), d_ext=(0.0, side))
        if d.pins["s"] != (vdd if d.kind == "pmos" else vss):
            raise RuntimeError(f"{name}: its source must be on the {d.kind} rail")
    row_y = y - max(d.cell.dbbox().top for d in logic.values())  # the row's top one TRACK_GAP under the last track
    # logic row, pMOS then nMOS
    x = inner[0] + VIA_PAD + COLUMN / 2 + ROW_GAP
    nwell_x1 = None
    for name in order:
        d = logic[name]
        if d.kind == "nmos" and nwell_x1 is None:
            nwell_x1 = x - ROW_GAP / 2
            x = nwell_x1 + NW_D + NW_F + ROW_GAP  # NW.d and NW.f to the nMOS part
        d.place(top, x - d.cell.dbbox().left, row_y)
        register(w, d, mos_ports)
        x = d.bbox()[2] + ROW_GAP

    # tap rails and NWell
    pm = [logic[n] for n in order if logic[n].kind == "pmos"]
    nm = [logic[n] for n in order if logic[n].kind == "nmos"]
    ntap_box = B(pm[0].port("rail")[0] - CNT_C, row_y + TAP_TOP - TAP_H, nwell_x1 - NW_E, row_y + TAP_TOP)
    ptap_box = B(nwell_x1 + NW_F, row_y + TAP_TOP - TAP_H, nm[-1].bbox()[2] + ROW_GAP, row_y + TAP_TOP)
    vdd_rail = tap(w, ntap_box, vdd, nwell=True)
    vss_rail = tap(w, ptap_box, vss)
    nwell = hull(grow(ntap_box, NW_E), *(grow(move(d.act, d.x, d.y), NW_C) for d in pm))
    w.rect("NWell", B(nwell[0], nwell[1], nwell_x1, nwell[3]))

    local_ends = {n: [] for n in local}

    def up(x, port, n):
        """A column from a Metal2 port up to a local track, or on up to the channel."""
        if n in local:
            local_ends[n].append(x)
            column(w, x, cy(port), local[n][3], n, port=port, track=local[n])
        else:
            drop(x, cy(port), n, port, "B")

    # gate and drain columns
    for name in order:
        d = logic[name]
        up(d.port("G")[0] + COLUMN / 2, d.port("G"), d.pins["g"])
        up(d.port("D")[2] - COLUMN / 2, d.port("D"), d.pins["d"])
    # rails to VDD and VSS
    for rl, n, x in ((vdd_rail, vdd, vdd_rail[0] + VIA_PAD / 2), (vss_rail, vss, vss_rail[2] - VIA_PAD / 2)):
        via = w.rect("Via1", B(x - V1_A / 2, cy(rl) - V1_A / 2, x + V1_A / 2, cy(rl) + V1_A / 2))
        up(x, w.rect("Metal2", at_least(grow(via, MN_C1), VIA_PAD, snap_up(MN_D / VIA_PAD)), n), n)

    # draw the local tracks
    local_tracks = {}
    for n, t in local.items():
        local_tracks[n] = w.rect("Metal4", B(min(local_ends[n]) - COLUMN / 2, t[1], max(local_ends[n]) + COLUMN / 2, t[3]), n)
    # EN pin left of loads
    en_track = local_tracks[en]
    en_pin = w.rect("Metal4", B(en_track[0] - TRACK_GAP - 2 * TRACK, en_track[1], en_track[0] - TRACK_GAP - TRACK, en_track[3]), en)
    w.label("Metal4", en_pin, en)
    w.rect("Metal4", B(en_pin[0], en_track[1], en_track[0] + TRACK, en_track[3]), en)  # EN route from the pin to its loads
    w.label("Metal4", local_tracks[vdd], vdd)

    # RB right of the logic
    rb = rppd(layout, devs["RB"])
    rb_top = channel_bottom - TRACK_GAP
    rb_x = max(ptap_box[2], max(d.bbox()[2] for d in logic.values())) + ROW_GAP  # Sal.d, Sal.e: clear of the tap rail
    rb.place(top, rb_x - rb.cell.dbbox().left, rb_top - rb.ports["body"][3])
    for key, n, x in (("hi", net("RB", "m"), cx(rb.port("hi"))), ("lo", net("RB", "p"), rb.bbox()[2] + ROW_GAP / 2)):
        pad = rb.port(key)
        w.rect("Metal1", hull(pad, B(x - VIA_PAD / 2, pad[1], x + VIA_PAD / 2, pad[3])), n)
        via = w.rect("Via1", B(x - V1_A / 2, cy(pad) - V1_A / 2, x + V1_A / 2, cy(pad) + V1_A / 2))
        m2pad = w.rect("Metal2", at_least(grow(via, MN_C1), VIA_PAD, snap_up(MN_D / VIA_PAD)), n)
        drop(x, cy(m2pad), n, m2pad, "B")

    # CDCAS and CDBIAS on B
    x = rb.bbox()[2] + ROW_GAP
    caps = []
    for name in ("CDCAS", "CDBIAS"):
        c = cmim(layout, devs[name])
        c.place(top, x - c.ports["bot"][0], track_y["B", vss][1] - c.ports["bot"][3])
        register(w, c, [("top", "TopMetal1", "top"), ("bot", "Metal5", "bot")])
        topn, botn = c.pins["top"], c.pins["bot"]
        bot = c.port("bot")
        if botn != vss:
            raise RuntimeError(f"{name}: its bottom plate must be on {vss}")
        w.cuts(3, B(bot[0], track_y["B", botn][0], bot[2], track_y["B", botn][1]), botn)
        ends["B", botn] += [bot[0] + COLUMN / 2, bot[2] - COLUMN / 2]
        tp = c.port("top")
        t = track_y["B", topn]
        ext = w.rect("TopMetal1", B(tp[0], tp[3] - GRID, tp[0] + RF_TM1, t[1] + (TM1_PAD - TRACK) / 2), topn)
        pad = B(tp[0], t[0], tp[0] + RF_TM1, t[1])
        w.stack(pad, 3, 5, topn)
        ends["B", topn] += [pad[0] + COLUMN / 2, pad[2] - COLUMN / 2]
        caps.append(hull(c.bbox(), grow(ext, 0, TM1_A)))
        x = c.bbox()[2] + MIM_E + TM1_B

    # COUT right of the ring, and further right where it would reach down to band 3's caps
    cout = cmim(layout, devs["COUT"])
    mim_top = max(ring_outer[3] - MIM_C, drn_y[1] + MIM_E)
    y = mim_top - cout.ports["MIM"][3]
    x = ring_outer[2] + TM1_B - cout.ports["bot"][0]
    for cap in sorted(caps):
        body = move(cout.ports["bot"], x, y)
        if body[1] < cap[3] + TM1_B and body[2] > cap[0] - TM1_B and body[0] < cap[2] + TM1_B:
            x = max(x, cap[2] + TM1_B - cout.ports["bot"][0])
    cout.place(top, x, y)
    if not (cout.port("MIM")[1] + MIM_E < drn_y[0]):
        raise RuntimeError("COUT is too short to meet the DRN route")
    register(w, cout, [("top", "TopMetal1", "top"), ("bot", "Metal5", "bot")])

    # DRN on TopMetal1 to COUT
    drn_route = w.rect("TopMetal1", B(cx(dbus), drn_y[0], cout.port("top")[0] + GRID, drn_y[1]), drn)
    rfout = net("COUT", "bot")

    # channel tracks across their ends
    tracks = {}
    for (c, n), xs in ends.items():
        tracks[c, n] = w.rect("Metal4", B(min(xs) - COLUMN / 2, track_y[c, n][0], max(xs) + COLUMN / 2, track_y[c, n][1]), n)

    # ---------------- pins
    w.label("TopMetal1", grow(cin.port("MIM"), -TM1_A), net("CIN", "top"))
    w.label("Metal5", src_m5, src)
    w.label("TopMetal1", drn_route, drn)
    w.label("Metal5", grow(cout.port("MIM"), -TM1_A), rfout)
    w.label("Metal4", tracks["B", ibias], ibias)
    w.label("Metal4", tracks["B", vss], vss)

    # pin and net checks
    if sorted(w.labels) != sorted(sizing["pins"]):
        raise RuntimeError(f"pins labelled {sorted(w.labels)}, the sizing file has {sorted(sizing['pins'])}")
    check_nets(w)

    # write the GDS
    bb = top.dbbox()
    top.transform(pya.DTrans(-bb.left, -bb.bottom))  # the cell's corner at the origin
    out_dir = os.path.dirname(out_path)
    if out_dir:
        os.makedirs(out_dir, exist_ok=True)
    layout.write(out_path)
    print(f"{sizing['name']}: {bb.width():.2f} um x {bb.height():.2f} um, written to {out_path}")


build(sizing, out)  # noqa: F821 (both given by klayout -rd)
