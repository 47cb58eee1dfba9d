# layout/core.py: draws the liawake-lna core, lna_input and lna_bias, into
# build/gds/lna_input.gds and build/gds/lna_bias.gds.
# One short KLayout script: the kit's PCells (library SG13_dev: MOS, cmim,
# rsil, rppd, taps, via stacks), one at a time, and the kit's npn13G2 cell
# from sg13g2_pr.gds (Nx = 1), placed by hand and wired with rectangles.
# No router, no generator library, no schematic writer: the netlists are
# ip/lna_input.sp and ip/lna_bias.sp, written by hand; LVS compares.
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/core.py [-rd cells=lna_input,lna_bias]
import math
import os
import re
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PR_GDS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
OUT = os.path.join("build", "gds")

# layers of the kit (sg13g2.lyp): drawing, and pin/text for labels
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "EXTBlock": (111, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


class Drawing:
    """One layout, its kit cells and PCells, and the primitives both cells use."""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.lib = pya.Library.library_by_name("SG13_dev")
        self.pr = pya.Layout()
        self.pr.read(PR_GDS)

    def layer(self, name, table=L):
        return self.ly.layer(*table[name])

    def pcell(self, name, **params):
        """A kit PCell (SG13_dev), parameters as strings such as '2u'."""
        decl = self.lib.layout().pcell_declaration(name)
        values = {p.name: p.default for p in decl.get_parameters()}
        values.update({k: v for k, v in params.items()})
        cell = self.ly.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise RuntimeError(f"core.py: the kit has no PCell {name}")
        return cell

    def kit_cell(self, name):
        """A cell of sg13g2_pr.gds (npn13G2: one Nx = 1 device), copied in once."""
        have = self.ly.cell(name)
        if have is not None:
            return have
        src = self.pr.cell(name)
        if src is None:
            raise RuntimeError(f"core.py: {PR_GDS} has no cell {name}")
        cell = self.ly.create_cell(name)
        cell.copy_tree(src)
        return cell

    def place(self, top, cell, x, y, rot=0, mirror=False):
        """An instance of cell in top at (x, y) um, rotated by rot degrees."""
        t = pya.DCplxTrans(1.0, rot, mirror, x, y)
        return top.insert(pya.DCellInstArray(cell.cell_index(), t))

    def put(self, top, cell, cx, cy, rot=0, mirror=False):
        """An instance of cell turned by rot, its bounding box centred on (cx, cy) um."""
        c = cell.dbbox().transformed(pya.DCplxTrans(1.0, rot, mirror, 0, 0)).center()
        return self.place(top, cell, cx - c.x, cy - c.y, rot, mirror)

    def via(self, top, bottom, upper, x, y, cols, rows, t1cols=1, t1rows=1):
        """A kit via stack (PCell via_stack) centred on (x, y): cols x rows vias a
        level from bottom to Metal5, t1cols x t1rows TopVia1."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=cols, vn_rows=rows,
                          vt1_columns=t1cols, vt1_rows=t1rows)
        self.place(top, cell, x, y)
        return cell

    def vias1(self, top, x, y, cols, rows):
        """An array of Via1 (0.19 um, 0.22 um apart; 0.29 um between rows in an
        array of more than 3 x 3, V1.b1) centred on (x, y)."""
        py = 0.48 if cols > 3 and rows > 3 else 0.41
        for i in range(cols):
            for j in range(rows):
                vx, vy = x + (i - (cols - 1) / 2) * 0.41, y + (j - (rows - 1) / 2) * py
                self.rect(top, "Via1", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)

    def rect(self, top, layer, x1, y1, x2, y2):
        top.shapes(self.layer(layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(self, top, net, layer, x, y, w=1.0, h=1.0):
        """A port or probed net: a pin shape and a text on the metal."""
        top.shapes(self.layer(layer, PIN)).insert(pya.DBox(x - w / 2, y - h / 2, x + w / 2, y + h / 2))
        top.shapes(self.layer(layer, TEXT)).insert(pya.DText(net, pya.DTrans(x, y)))

    def write(self, top, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        opt = pya.SaveLayoutOptions()
        opt.add_cell(top.cell_index())
        self.ly.write(path, opt)
        print(f"core.py: wrote {path}")


def read_devices(path):
    """Sizes from the schematic's lines: name -> (nodes, model, {param: value in um})."""
    devices, inside = {}, False
    for line in open(path):
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nodes = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=")
                    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v)
                    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2).lower()]
                    params[k.lower()] = float(m.group(1)) * scale
            devices[words[0]] = (nodes[:-1], nodes[-1], params)
    return devices


def nm(um):
    return int(round(um * 1000))


def um(v):
    return f"{v / 1000:.3f}u"



# ---------------------------------------------------------------- lna_input
# Floorplan (um; rfin's edge at x = 0, the Ls edge (e1, gnd) at y = 0):
#   x 0..60     Cin, its bottom plate (Metal5) on rfin, its top plate
#               (TopMetal1) on b1: the top plate is shielded by the bottom
#               one, so b1 carries the lighter side
#   x 60..62    b1 trunk (Metal2) and RB1 above it, vb1 to the north edge
#   x 62..106   Q1: 4 x 4 npn13G2 in a gnd frame, rows alternately mirrored
#               so that the straps between rows are shared: b1, c1, b1, c1,
#               b1 from the bottom up; ballasts in the column gaps; the e1
#               plate (TopMetal1) over the array down to the south edge
#   x 106..119  c1 trunk, RC1 above it (vddsw to the north edge), Rd beside
#               it (ld1 at the east edge); about 118 x 78 in all
#   north       Cd (cd to the north edge) at the west, Cfb at the east
#               between the top b1 strap and the c1 trunk
# Only capacitance is extracted: nothing checks wiring resistance or current
# density. e1, c1 and vddsw carry 5 mA and are drawn >= 5 um wide where
# they carry all of it (about 1 mA per um of Metal1..Metal2); a c1 strap
# that carries 8 of the 16 collectors (2.5 mA) is 2.5 um wide.
SCHEMATIC_INPUT = os.path.join("ip", "lna_input.sp")

# worst (high-corner) sheet resistance of TopMetal1, 21 mohm/sq: the kit's
# Magic extraction technology, section extract, "High-end corner
# resistances" (typical 18 mohm/sq in the kit's interconnect technology
# file, conductor TopMetal1)
RSQ_TM1 = 0.021


def draw_lna_input(d):
    top = d.ly.create_cell("lna_input")
    dev = read_devices(SCHEMATIC_INPUT)
    size = {n: (p["w"], p["l"]) for n, (_, _, p) in dev.items() if "w" in p}
    hbts = sorted(n for n in dev if n.startswith("XQ1"))
    assert len(hbts) == 16, "core.py: lna_input's Q1 is drawn as 4 x 4 npn13G2"
    R = d.rect

    def box(layer, b):
        R(top, layer, *b)

    # ---- Q1 array: unit geometry in the npn13G2 cell's own frame (emitter
    # at 0,0; base strip below, collector strip above; ballast to +x)
    WB, WC = 2.0, 2.5          # b1 straps (rb: wide, short); c1 straps, 2.5 mA each
    GAP = 0.4                  # strap to an npn cell's pSD edge
    # ballasts (rsil, turned: current along x; one size for all 16, w from
    # 1.6 um (the emitter's Metal1) to 3.6 um (the farm's height))
    rw, rl = size["XRE1A"]
    assert all(size[f"XRE1{n[3:]}"] == (rw, rl) for n in hbts)
    HD = rl / 2 + 0.07         # a ballast's head, inner edge, from its centre
    BX = 3.35 + 0.4 + HD + 0.46  # ballast centre: its EXTBlock 0.4 um from the cell's pSD
    DB = 2 * HD + 3.36         # ballast to ballast in a column gap: the e1 via farm between
    PITCH2 = 2 * (BX + DB / 2)  # columns 0-1 (2-3) share the gap with the ballasts
    GAP12 = 1.0                # pSD to pSD between columns 1 and 2
    XS = [0.0, PITCH2, PITCH2 + 6.7 + GAP12, 2 * PITCH2 + 6.7 + GAP12]
    SX = [1, -1, 1, -1]        # ballast to +x or -x: mirror images about the centre
    # rows bottom up: normal (base down), mirrored, normal, mirrored; the
    # straps between them: b1 below row 0, c1, b1, c1, b1 above row 3
    SY = [1, -1, 1, -1]
    ys = [0.0]
    for r in range(1, 4):
        w = WC if r % 2 else WB
        lo = 3.78 if SY[r - 1] == 1 else 3.33     # pSD above the row's centre
        hi = 3.78 if SY[r] == -1 else 3.33        # pSD below the next row's centre
        ys.append(ys[-1] + lo + 2 * GAP + w + hi)
    # placement: letters point-symmetric about the centre (the unit at row r,
    # column c and the one at 3 - r, 3 - c are letters k and k + 8), so the
    # emitters are symmetric pair by pair, and every unit has the same local
    # ballast and via farm (rows from the bottom):
    #   row 3: N J M I
    #   row 2: L P K O
    #   row 1: G C H D
    #   row 0: A E B F
    first = [(0, 0), (0, 2), (1, 1), (1, 3), (0, 1), (0, 3), (1, 0), (1, 2)]
    where = first + [(3 - r, 3 - c) for r, c in first]

    # ---- x, y of the parts, from the edges in
    cin_w, cin_l = size["XCIN"]
    cin_x, cin_y = 1.1, 2.0                    # MIM's corner; its Metal5 0.6 beyond
    m5_east = cin_x + cin_w + 0.6
    XW = m5_east + 4.5                         # the array's pSD edge, west
    X0 = XW + 3.35
    XE = X0 + XS[3] + 3.35
    yb0 = 2.0                                  # the lowest b1 strap's bottom edge
    Y0 = yb0 + WB + GAP + 3.33
    rows_y = [Y0 + y for y in ys]
    strap_b = [(yb0, yb0 + WB)]
    strap_c = []
    for r in range(3):
        y1 = rows_y[r] + (3.78 if SY[r] == 1 else 3.33) + GAP
        (strap_c if r % 2 == 0 else strap_b).append((y1, y1 + (WC if r % 2 == 0 else WB)))
    yt = rows_y[3] + 3.33 + GAP                # row 3 is mirrored
    strap_b.append((yt, yt + WB))
    array_top = yt + WB

    def T(X, Y, sx, sy, x1, y1, x2, y2):
        a, b = X + sx * x1, Y + sy * y1
        c, e = X + sx * x2, Y + sy * y2
        return (min(a, c), min(b, e), max(a, c), max(b, e))

    npn = d.kit_cell("npn13G2")
    rsil_re = d.pcell("rsil", w=f"{rw}u", l=f"{rl}u")
    for k, name in enumerate(hbts):
        r, c = where[k]
        X, Y, sx, sy = X0 + XS[c], rows_y[r], SX[c], SY[r]
        rot, mir = {(1, 1): (0, False), (1, -1): (0, True), (-1, 1): (180, True), (-1, -1): (180, False)}[(sx, sy)]
        d.place(top, npn, X, Y, rot, mir)

        def U(layer, *b):
            box(layer, T(X, Y, sx, sy, *b))
        # the cell's substrate ring (Activ, pSD) gets Metal1 and contacts:
        # the ptap around every HBT; open where the emitter leaves on Metal1
        for b in [(-3.15, -3.13, -2.65, 3.58), (-3.15, -3.13, 3.15, -2.63), (-3.15, 3.08, 3.15, 3.58),
                  (2.65, -3.13, 3.15, -0.985), (2.65, 0.97, 3.15, 3.58)]:
            U("Metal1", *b)
        for i in range(11):
            t = -2.9 + i * 0.58
            U("Cont", t - 0.08, -2.96, t + 0.08, -2.80)
            U("Cont", t - 0.08, 3.25, t + 0.08, 3.41)
        for i in range(11):
            t = -2.38 + i * 0.52
            U("Cont", -2.98, t - 0.08, -2.82, t + 0.08)
            if t < -1.12 or t > 1.10:
                U("Cont", 2.82, t - 0.08, 2.98, t + 0.08)
        # emitter on Metal1 straight to its ballast: no via in the 6.2 ohm path
        U("Metal1", 0.30, -0.785, BX - HD, 0.77)
        cx, cy = X + sx * BX, Y
        d.put(top, rsil_re, cx, cy, 90)
        # base and collector strips to Metal2 (4 vias each), Metal2 stubs to
        # the straps across the ring; the emitter's own Metal2 lies between
        for t in (-0.615, -0.205, 0.205, 0.615):
            U("Via1", t - 0.095, -1.235, t + 0.095, -1.045)
            U("Via1", t - 0.095, 1.035, t + 0.095, 1.225)
        U("Metal2", -0.975, -3.33 - GAP - 0.5, 0.975, -1.02)
        U("Metal2", -0.925, 1.01, 0.925, 3.78 + GAP + 0.5)
        nodes = dev[name][0]
        ex = X + sx * 3.55                     # between the ring and the ballast
        d.label(top, nodes[2], "Metal1", ex, Y, 0.3, 1.0)
        if sx == 1:
            # the column gap to the right: the two ballasts' far heads joined
            # on Metal1 and stacked up to the e1 plate (7 x 8 vias a level,
            # 3 x 3 TopVia1: about 0.9 ohm typical for the pair)
            xm = X + BX + DB / 2
            R(top, "Metal1", xm - DB / 2 + HD, Y - 1.8, xm + DB / 2 - HD, Y + 1.8)
            d.via(top, "Metal1", "TopMetal1", xm, Y, 7, 8, 3, 3)
            # gnd: the two rings joined across the gap, above and below the farm
            U("Metal1", 3.15, -3.13, PITCH2 - 3.15, -2.63)
            U("Metal1", 3.15, 3.08, PITCH2 - 3.15, 3.58)
        if c == 1:
            U("Metal1", -2.65, -3.13, -(6.7 + GAP12 - 2.65), 3.58)    # rings 1 and 2 joined
        if c in (0, 3):
            # the ring to the gnd frame (x: XW - 1.6 .. XW - 0.6, XE + 0.6 .. XE + 1.6)
            U("Metal1", -2.65, -3.13, -(3.35 + 1.5), 3.58)

    # gnd frame: ptap strips west and east of the array, joined by the rings
    fy0, fy1 = yb0 - 0.5, array_top
    d.place(top, d.pcell("ptap1", w="1u", l=f"{fy1 + 7.0 - fy0:.2f}u"), XW - 1.6, fy0)
    d.place(top, d.pcell("ptap1", w="1u", l=f"{fy1 - fy0:.2f}u"), XE + 0.6, fy0)
    R(top, "Metal1", XE + 0.68, 0.0, XE + 1.52, fy0 + 0.5)       # gnd to the Ls edge
    d.label(top, "gnd", "Metal1", XE + 1.1, 0.5, 0.8, 1.0)

    # straps (Metal2): b1 from the west trunk, c1 to the east trunk
    xtb = (XW - 4.2, XW - 2.2)                 # b1 trunk, 2 um
    xtc = XE + 2.2                             # c1 trunk's west edge
    for y1, y2 in strap_b:
        R(top, "Metal2", xtb[0], y1, X0 + XS[3] + 0.975, y2)
    for y1, y2 in strap_c:
        R(top, "Metal2", X0 - 0.925, y1, xtc + 1.0, y2)
    R(top, "Metal2", xtb[0], strap_b[0][0], xtb[1], array_top + 2.2)
    d.label(top, "b1", "Metal2", sum(xtb) / 2, strap_b[1][0] - 3.0, 1.0, 1.0)

    # e1: one TopMetal1 plate over both farm columns, down to the Ls edge
    xf0, xf1 = X0 + BX + DB / 2, X0 + XS[2] + BX + DB / 2
    farm_top = rows_y[3] + 1.8
    ex0, ex1 = xf0 - 3.0, xf1 + 3.0
    R(top, "TopMetal1", ex0, 0.0, ex1, farm_top + 0.2)
    d.label(top, "e1", "TopMetal1", (ex0 + ex1) / 2, 1.0, 10.0, 2.0)
    # squares from the port's edge to the top of the farthest farm over the
    # plate's width: an upper bound, most farms being nearer the port
    squares = (farm_top + 0.2) / (ex1 - ex0)
    print(f"core.py: lna_input emitter strap {squares:.2f} squares, {squares * RSQ_TM1:.3f} ohm")
    # in series, apart from the strap: the 8 via farms (each 4 levels of 7 x 8
    # Via1..Via4 and 3 x 3 TopVia1) in parallel, at the kit's Magic
    # extraction technology, section extract: typical 9 and 2.2 ohm a via,
    # "High-end corner resistances" 20 and 4 ohm. lna_top's RSTRAP and
    # lna_bias's RE1R take the worst strap plus the worst farms.
    r_typ = (4 * 9.0 / 56 + 2.2 / 9) / 8
    r_worst = (4 * 20.0 / 56 + 4.0 / 9) / 8
    print(f"core.py: lna_input emitter via farms {r_typ:.3f} ohm typical, {r_worst:.3f} ohm worst, the 8 in parallel")
    print(f"core.py: lna_input emitter strap and farms, worst: {squares * RSQ_TM1 + r_worst:.3f} ohm")

    # ---- Cin: bottom plate rfin (label at the west edge), top plate b1
    d.place(top, d.pcell("cmim", w=f"{cin_w}u", l=f"{cin_l}u"), cin_x, cin_y)
    d.label(top, "rfin", "Metal5", cin_x - 0.1, cin_y + cin_l / 2, 0.8, 4.0)
    yb1 = sum(strap_b[1]) / 2                  # fed at the middle b1 strap
    d.via(top, "Metal2", "TopMetal1", sum(xtb) / 2, yb1, 4, 4, 2, 2)
    R(top, "TopMetal1", cin_x + cin_w - 1.0, yb1 - 2.5, xtb[1] + 0.05, yb1 + 2.5)

    # ---- RB1 (rppd) above the b1 trunk, vb1 to the north edge
    rbw, rbl = size["XRB1"]
    rcw, rcl = size["XRC1"]
    dw, dl = size["XCD"]
    # the north edge above the tallest of RC1, Cd and RB1 (sizes may change)
    y_north = math.ceil(array_top + max(2.9 + rcl + 3.0, 4.0 + dl + 4.0, 2.6 + rbl + 3.0))
    xr = sum(xtb) / 2 - rbw / 2
    yr = array_top + 2.6
    d.place(top, d.pcell("rppd", w=f"{rbw}u", l=f"{rbl}u"), xr, yr)
    input_head_pads(d, top, xr, yr, rbw, rbl, 0.43, 2)
    R(top, "Metal2", xr, yr + rbl + 0.13, xr + rbw, y_north)
    d.label(top, "vb1", "Metal2", xr + rbw / 2, y_north - 0.5, rbw, 1.0)

    # ---- c1 trunk (Metal2): 2.5 um between the c1 straps, 5 um above the
    # upper one, where it carries all 5 mA to RC1
    R(top, "Metal2", xtc, strap_c[0][0], xtc + 2.5, strap_c[1][1])
    yrc = array_top + 2.9                      # RC1's body starts here
    R(top, "Metal2", xtc, strap_c[1][0], xtc + 5.0, yrc - 0.07)
    d.label(top, "c1", "Metal2", xtc + 1.25, strap_c[0][1] + 3.0, 1.0, 1.0)
    xrc = xtc + 2.5 - rcw / 2
    d.place(top, d.pcell("rsil", w=f"{rcw}u", l=f"{rcl}u"), xrc, yrc)
    input_head_pads(d, top, xrc, yrc, rcw, rcl, 0.33, 4)
    R(top, "Metal2", xtc, yrc + rcl + 0.07, xtc + 5.0, y_north)
    d.label(top, "vddsw", "Metal2", xtc + 2.5, y_north - 0.5, 4.0, 1.0)

    # ---- Rd beside the trunk, turned so that its heads run along it; ld1 east
    rdw, rdl = size["XRD"]
    yrd = (strap_c[1][0] + yrc) / 2
    xrd = xtc + 5.0 + 1.6 + 1.5 + rdl / 2         # body centre
    d.put(top, d.pcell("rsil", w=f"{rdw}u", l=f"{rdl}u"), xrd, yrd, 90)
    for s in (-1, 1):
        xh = xrd + s * (rdl / 2 + 0.2)              # head centre
        R(top, "Metal1", min(xh, xh + s * 1.8), yrd - rdw / 2 + 0.02, max(xh, xh + s * 1.8), yrd + rdw / 2 - 0.02)
        d.vias1(top, xh + s * 1.05, yrd, 3, int((rdw - 0.5) / 0.41))
    R(top, "Metal2", xtc + 4.0, yrd - rdw / 2, xrd - rdl / 2 - 0.2 - 0.2, yrd + rdw / 2)
    xl = xrd + rdl / 2 + 0.2
    R(top, "Metal2", xl + 0.2, yrd - rdw / 2, xl + 2.4, yrd + rdw / 2)
    d.label(top, "ld1", "Metal2", xl + 2.0, yrd, 0.6, 2.0)

    # ---- Cfb north-east, between the top b1 strap and the c1 trunk:
    # top plate b1 (from the strap through a stack), bottom plate c1
    fw, fl = size["XCFB"]
    fx1 = xtc - 4.0                            # MIM's east edge
    fx0, fy = fx1 - fw, array_top + 2.2
    d.place(top, d.pcell("cmim", w=f"{fw}u", l=f"{fl}u"), fx0, fy)
    xs = fx0 - 3.0
    R(top, "Metal2", xs - 1.2, strap_b[-1][0], xs + 1.2, array_top + 1.7)
    d.via(top, "Metal2", "TopMetal1", xs, array_top + 0.9, 4, 4, 2, 2)
    R(top, "TopMetal1", xs - 1.0, array_top - 0.15, fx0 + 0.5, fy + 2.0)
    d.via(top, "Metal2", "Metal5", xtc + 1.0, array_top + 0.9, 4, 4)
    R(top, "Metal5", fx1, array_top + 0.2, xtc + 1.8, array_top + 1.8)

    # ---- Cd north-west: bottom plate gnd (a stack to the west frame's
    # Metal1), top plate cd to the north edge
    dx0, dy0 = XW + 2.0, array_top + 4.0
    d.place(top, d.pcell("cmim", w=f"{dw}u", l=f"{dl}u"), dx0, dy0)
    yg = dy0 + 1.5
    R(top, "Metal1", XW - 1.52, yg - 1.0, dx0 + 1.2, yg + 1.0)
    d.via(top, "Metal1", "Metal5", dx0 + 0.3, yg, 4, 4)
    R(top, "TopMetal1", dx0 + dw / 2 - 2.5, dy0 + dl - 1.0, dx0 + dw / 2 + 2.5, y_north)
    d.label(top, "cd", "TopMetal1", dx0 + dw / 2, y_north - 1.0, 4.0, 2.0)
    return top


def input_head_pads(d, top, x, y, w, l, hd, n):
    """A resistor PCell at (x, y), body (0, 0; w, l) current along y: Metal1
    pads beyond both heads (hd: the head's outer edge below 0) with n rows of
    Via1 to the Metal2 that meets them."""
    for y1, y2 in ((y - hd - 1.5, y - 0.07 - (hd - 0.33)), (y + l + 0.07 + (hd - 0.33), y + l + hd + 1.5)):
        d.rect(top, "Metal1", x + 0.02, y1, x + w - 0.02, y2)
        d.vias1(top, x + w / 2, (y1 + y2) / 2, max(1, int((w - 0.2) / 0.41)), n)
        d.rect(top, "Metal2", x, y1, x + w, y2)


# ----------------------------------------------------------------- lna_bias
# Floorplan of lna_bias (um; x = 0 is the edge that faces Q1 in lna_input, the right
# edge faces lna_switch):
#   x 0..40    replicas: Q1R (top) and Q2R, each in a ptap ring, with their
#              rsil emitter resistors and rppd base resistors (PCell segments)
#   x 42..60   channel: one vertical Metal3 line per net between the blocks
#   x 62..150  y 0..34: NMOS rows in one ptap ring (the en-gated switches and
#              the detector, then the interdigitated iref mirror); y 34..68:
#              PMOS rows in one NWell tied to vdd (the interdigitated pg
#              mirror, then the small PMOS and, at the right edge, the sw_n
#              drive XMPU and XPSW); y 78..150: the cmim caps.
# Wiring: Metal1 at the devices, one Metal2 track per net along each row,
# the tracks run left to their channel line (Metal3); Metal4 from the caps.
SCHEMATIC_BIAS = os.path.join("ip", "lna_bias.sp")


def fingers(w_um, ng):
    """A device's ng fingers as PCell units of one or two equal fingers, each a
    multiple of 10 nm (the kit's PCells lose contacts otherwise), summing to W."""
    grains = nm(w_um) // 10
    assert grains * 10 == nm(w_um), f"W = {w_um} um is no multiple of 10 nm"
    base, rem = divmod(grains, ng)
    f = [base + 1] * rem + [base] * (ng - rem)
    units, i = [], 0
    while i < len(f):
        if i + 1 < len(f) and f[i] == f[i + 1]:
            units.append((20 * f[i], 2))
            i += 2
        else:
            units.append((10 * f[i], 1))
            i += 1
    return units  # [(w in nm, ng)]


def interleave(counts):
    """Units of several devices spread along a row: the k-th of n at (k + 1/2) / n."""
    keys = sorted(((k + 0.5) / n, i, name) for i, (name, n) in enumerate(counts) for k in range(n))
    return [name for _, _, name in keys]


def via(d, top, bottom, upper, x, y, cols=1, rows=1):
    cell = d.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=cols, vn_rows=rows,
                   vt1_columns=max(1, cols // 2), vt1_rows=max(1, rows // 2))
    d.place(top, cell, x, y)


def port(d, top, net, layer, x, y, w=1.2, h=1.2):
    """A port or probed net: a pad of metal, the pin and text inside it."""
    d.rect(top, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    d.label(top, net, layer, x, y, w - 0.1, h - 0.1)


def tap_bar(d, top, kind, x1, y1, x2, y2):
    """A ptap1/ntap1 bar 1 um wide (NBL.a for the ntap), long side along x or y."""
    w, h = x2 - x1, y2 - y1
    d.place(top, d.pcell(kind, w=f"{w:.3f}u", l=f"{h:.3f}u"), x1, y1)


def ring(d, top, x1, x2, ys, xs):
    """A ptap ring: 1 um bars along x at heights ys from x1 to x2, side bars at
    xs between them (0.3 um apart, Cnt.b), each side's Metal1 run into the bars."""
    for y in ys:
        tap_bar(d, top, "ptap1", x1, y, x2, y + 1.0)
    for ya, yb in zip(ys, ys[1:]):
        for x in xs:
            tap_bar(d, top, "ptap1", x, ya + 1.3, x + 1.0, yb - 0.3)
            d.rect(top, "pSD", x - 0.03, ya + 0.97, x + 1.03, yb + 0.03)  # pSD.b across the gaps
            d.rect(top, "Metal1", x + 0.08, ya + 0.5, x + 0.92, yb + 0.5)


def unit_width(u):
    return 0.3 + u["ng"] * (u["l"] + 0.38)


class Row:
    """One row of MOS PCell units on a rail; one Metal2 track per net.

    units: dicts kind, w (nm, total of the unit), ng, l (um), d, g, s (nets).
    sd: net -> height of its source/drain track above the row's bottom.
    S/D strips on the rail run down on Metal1 to the rail bar; gates are
    contacted above the fingers on one poly bar a unit and go up on Metal1 to
    their gate tracks. Dummies (g = d = s = rail) tie their gate to a strip."""

    def __init__(self, d, top, x0, y0, units, sd, rail):
        self.tracks = {}  # (net, "sd" | "g") -> [y, xmin, xmax]
        wf_max = max(u["w"] / u["ng"] for u in units) / 1000
        gates = []
        for u in units:
            if u["g"] != rail and u["g"] not in gates:
                gates.append(u["g"])
        gy = {g: y0 + wf_max + 1.0 + 0.6 * i for i, g in enumerate(gates)}
        x = x0
        for u in units:
            l, ng = u["l"], u["ng"]
            wf = u["w"] / ng / 1000
            pitch = l + 0.38  # contact strip 0.3 + 2 x 0.04 gate-contact gap
            d.place(top, d.pcell(u["kind"], w=um(u["w"]), l=f"{l:.3f}u", ng=str(ng)), x, y0)
            for i in range(ng + 1):
                net = u["s"] if i % 2 == 0 else u["d"]
                sx = x + 0.15 + i * pitch
                if net == rail:
                    d.rect(top, "Metal1", sx - 0.08, y0 - 1.3, sx + 0.08, y0 + 0.1)
                else:
                    ty = sd[net]
                    assert ty + 0.3 < wf, f"track {net} above the {wf} um finger"
                    via(d, top, "Metal1", "Metal2", sx, y0 + ty)
                    self.use((net, "sd"), y0 + ty, sx)
            gx = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
            d.rect(top, "GatPoly", x + 0.34, y0 + wf + 0.1, gx[-1] + l / 2, y0 + wf + 0.6)
            for cx in gx:
                via(d, top, "GatPoly", "Metal1", cx, y0 + wf + 0.4)
            d.rect(top, "Metal1", gx[0] - 0.13, y0 + wf + 0.3, gx[-1] + 0.13, y0 + wf + 0.5)
            if u["g"] == rail:  # dummy: gate to its first strip
                d.rect(top, "Metal1", x + 0.07, y0 + wf - 0.1, x + 0.23, y0 + wf + 0.5)
                d.rect(top, "Metal1", x + 0.07, y0 + wf + 0.3, gx[0] + 0.13, y0 + wf + 0.5)
            else:
                xc = (gx[0] + gx[-1]) / 2
                d.rect(top, "Metal1", xc - 0.13, y0 + wf + 0.3, xc + 0.13, gy[u["g"]] + 0.1)
                via(d, top, "Metal1", "Metal2", xc, gy[u["g"]])
                self.use((u["g"], "g"), gy[u["g"]], xc)
            x += unit_width(u) + u.get("gap", 0.6)
        self.x0, self.x1 = x0, x - 0.6
        # one ThickGateOx over the row (TGO.e: the units' own are 0.06 um apart)
        if units[0]["kind"] == "pmosHV":  # and one pSD (pSD.b: theirs are 0.24 um apart)
            d.rect(top, "pSD", x0 - 0.18, y0 - 0.4, self.x1 + 0.18, y0 + wf_max + 0.4)
        top.shapes(d.ly.layer(44, 0)).insert(pya.DBox(x0 - 0.62, y0 - 0.62, self.x1 + 0.62, y0 + wf_max + 0.62))
        self.top = y0 + wf_max + 1.0 + 0.6 * max(0, len(gates) - 1) + 0.7  # next bar's bottom

    def use(self, key, y, x):
        t = self.tracks.setdefault(key, [y, x, x])
        t[1], t[2] = min(t[1], x), max(t[2], x)

    def draw(self, d, top, channel, lines, right=None, wide=None):
        """Tracks in Metal2, each run to its channel line (Metal3) with a via;
        wide: net -> width of its track where 0.2 um is too thin."""
        for (net, _), (y, xa, xb) in self.tracks.items():
            if net in channel:
                xa = min(xa, channel[net])
                via(d, top, "Metal2", "Metal3", channel[net], y)
                lines.setdefault(net, []).append(y)
            if right and net in right:
                xb = max(xb, right[net])
            h = (wide or {}).get(net, 0.2) / 2
            d.rect(top, "Metal2", xa - 0.145, y - h, xb + 0.145, y + h)


def draw_lna_bias(d):
    top = d.ly.create_cell("lna_bias")
    dev = read_devices(SCHEMATIC_BIAS)

    def mos(name, kind, w=None, ng=None, **extra):
        nodes, _, p = dev[name]
        u = {"kind": kind, "w": nm(w if w is not None else p["w"]), "ng": ng or int(p.get("ng", 1)),
             "l": p["l"], "d": nodes[0], "g": nodes[1], "s": nodes[2]}
        u.update(extra)
        return u

    def split(name, kind):
        """A mirror device as units of one or two fingers (LVS merges them)."""
        _, _, p = dev[name]
        return [mos(name, kind, w=w / 1000, ng=ng) for w, ng in fingers(p["w"], int(p.get("ng", 1)))]

    def mirror(names, kind, rail):
        """Units of the mirror devices interleaved, a dummy at each end with
        the first device's finger (gate, drain and source on the rail)."""
        pools = {n: split(n, kind) for n in names}
        order = interleave([(n, len(pools[n])) for n in names])
        p0 = dev[names[0]][2]
        dummy = {"kind": kind, "w": 2 * nm(p0["w"] / p0["ng"]), "ng": 2, "l": p0["l"],
                 "d": rail, "g": rail, "s": rail}
        return [dummy] + [pools[n].pop(0) for n in order] + [dict(dummy)]

    # channel: Metal3 lines, gnd and vdd 2 um wide, the others 0.4 um
    names = ["iref", "en", "na", "ns", "nb", "nk", "pg", "k", "y", "vb4", "sw_n", "vb1", "vb2"]
    channel = {"gnd": 43.0, "vdd": 45.6}
    channel.update({n: 47.3 + i for i, n in enumerate(names)})
    lines = {}  # net -> heights of its vias on the channel line
    X0 = 63.5   # first unit of every MOS row

    # ---- NMOS: en-gated switches and detector (L 0.45), then the iref
    # mirror (L = 1 um, 10 um fingers interdigitated), one ptap ring.
    sw = [mos(n, "nmosHV") for n in ("XSNA", "XSNS", "XSNB1", "XSNB2", "XSNK", "XNY", "XM4R")]
    y0 = 3.0
    rows = [Row(d, top, X0, y0, sw, {"y": 0.8, "vb4": 1.6, "nb2": 2.4, "pg": 3.2, "na": 4.0,
                                      "sw_n": 4.8, "ns": 5.6, "nb": 6.4, "nk": 7.2}, "gnd")]
    bars = [y0 - 2.0]
    y0 = rows[-1].top + 2.0
    bars.append(y0 - 2.0)
    nmir = mirror(["XMN0", "XMNA", "XMNS", "XMNB", "XMNK"], "nmosHV", "gnd")
    rows.append(Row(d, top, X0, y0, nmir, {"iref": 1.0, "na": 2.2, "ns": 3.4, "pg": 4.6,
                                            "k": 5.8, "nb": 7.0, "nk": 8.2}, "gnd"))
    ytop = rows[-1].top
    bars.append(ytop)
    assert max(r.x1 for r in rows) + 1.0 < X0 + 44, "NMOS rows longer than their ring"
    ring(d, top, X0 - 2.5, X0 + 46, bars, [X0 - 2.5, X0 + 45])
    for yb in bars:  # ring to the gnd line
        via(d, top, "Metal1", "Metal2", X0 - 2.0, yb + 0.5)
        d.rect(top, "Metal2", channel["gnd"], yb + 0.4, X0 - 2.0, yb + 0.6)
        via(d, top, "Metal2", "Metal3", channel["gnd"], yb + 0.5)
        lines.setdefault("gnd", []).append(yb + 0.5)

    # ---- PMOS: the pg mirror (interdigitated, dummies on vdd), then the
    # small PMOS and the sw_n drive at the right edge; one NWell on vdd.
    y0 = ytop + 5.0
    nw_bottom = y0 - 2.6
    tap_bar(d, top, "ntap1", X0 - 1.5, y0 - 2.0, X0 + 85, y0 - 1.0)
    bars = [y0 - 2.0]
    pmir = mirror(["XMP0", "XMP1", "XMP2", "XMP4"], "pmosHV", "vdd")
    rows.append(Row(d, top, X0, y0, pmir, {"pg": 1.5, "vb1": 3.5, "vb2": 5.5, "vb4": 7.5}, "vdd"))
    y0 = rows[-1].top + 2.0
    tap_bar(d, top, "ntap1", X0 - 1.5, y0 - 2.0, X0 + 85, y0 - 1.0)
    bars.append(y0 - 2.0)
    misc = [mos(n, "pmosHV") for n in ("XSP0", "XPK", "XPY", "XMPU", "XPSW")]
    # XMPU and XPSW at the right edge (x 148), toward lna_switch
    misc[2]["gap"] = 148.0 - X0 - sum(unit_width(u) for u in misc) - 0.6 * 3
    rows.append(Row(d, top, X0, y0, misc, {"k": 0.45, "pg": 0.95, "y": 1.45, "sw_n": 4.0}, "vdd"))
    ytop = rows[-1].top
    tap_bar(d, top, "ntap1", X0 - 1.5, ytop, X0 + 85, ytop + 1.0)
    bars.append(ytop)
    d.rect(top, "NWell", X0 - 2.2, nw_bottom, max(X0 + 85.6, rows[-1].x1 + 0.8), ytop + 1.6)
    for yb in bars:  # ntap bars to the vdd line; Metal2 along each bar halves its drop
        for i in range(18):
            via(d, top, "Metal1", "Metal2", X0 - 1.0 + 5.0 * i, yb + 0.5)
        d.rect(top, "Metal2", X0 - 1.2, yb + 0.2, X0 + 84.2, yb + 0.8)
        d.rect(top, "Metal2", channel["vdd"], yb + 0.4, X0 - 1.0, yb + 0.6)
        via(d, top, "Metal2", "Metal3", channel["vdd"], yb + 0.5)
        lines.setdefault("vdd", []).append(yb + 0.5)
    for i, r in enumerate(rows):
        # sw_n: XPSW and XMPU move the header's ~25 pF in a few ns: 0.6 um track
        r.draw(d, top, channel, lines, right={"sw_n": 149.0} if i == 3 else None,
               wide={"sw_n": 0.6} if i == 3 else None)
    swn_y = rows[3].tracks[("sw_n", "sd")][0]
    port(d, top, "sw_n", "Metal2", 149.0, swn_y)

    # ---- replicas: npn13G2 (Nx = 1) in a ptap ring; C up, B down on Metal1,
    # E on Metal2 to the rsil; rppd base resistor as PCell segments in series
    def replica(q, rb, re, cx, cy, xb_x, vb, xb, xe):
        d.place(top, d.kit_cell("npn13G2"), cx, cy)
        ring(d, top, cx - 5.5, cx + 5.5, [cy - 5.5, cy + 5.3], [cx - 5.5, cx + 4.5])
        # ring to gnd
        via(d, top, "Metal1", "Metal2", cx + 5.0, cy - 2.0)
        d.rect(top, "Metal2", cx + 5.0, cy - 2.1, channel["gnd"], cy - 1.9)
        via(d, top, "Metal2", "Metal3", channel["gnd"], cy - 2.0)
        lines.setdefault("gnd", []).append(cy - 2.0)
        # collector to vb (and to the left edge, where vb is labelled)
        d.rect(top, "Metal1", cx - 0.925, cy + 1.01, cx + 0.925, cy + 4.45)
        via(d, top, "Metal1", "Metal2", cx, cy + 4.3)
        d.rect(top, "Metal2", 0.1, cy + 4.2, channel[vb], cy + 4.4)
        via(d, top, "Metal2", "Metal3", channel[vb], cy + 4.3)
        lines.setdefault(vb, []).append(cy + 4.3)
        port(d, top, vb, "Metal2", 0.7, cy + 4.3)
        # base to the xb line
        d.rect(top, "Metal1", cx - 0.975, cy - 4.15, cx + 0.975, cy - 1.02)
        via(d, top, "Metal1", "Metal2", cx, cy - 4.0)
        d.rect(top, "Metal2", cx - 0.145, cy - 4.1, xb_x, cy - 3.9)
        via(d, top, "Metal2", "Metal3", xb_x, cy - 4.0)
        # emitter: Metal2 band to the rsil's top pin
        _, _, p = dev[re]
        n = 1 if p["l"] <= 5 else 2  # one segment stays inside the ring
        xr = cx + 7.0
        d.rect(top, "Metal2", cx - 0.925, cy - 0.785, xr + 0.8, cy + 0.77)
        port(d, top, xe, "Metal2", cx + 2.9, cy)
        lseg = p["l"] / n
        yb = cy - lseg - 0.2  # top pin centred on cy
        # the PCell joins segments 0-1 at the top: mirrored, the free ends are on top
        d.place(top, d.pcell("rsil", w=f"{p['w']:.3f}u", l=f"{lseg:.3f}u", NumberOfSegments=n),
                xr, yb + lseg, mirror=True)
        via(d, top, "Metal1", "Metal2", xr + 0.5, cy)
        if n == 1:  # bottom pin to the ring
            d.rect(top, "Metal1", cx + 5.4, yb - 0.33, xr + 0.98, yb - 0.07)
        else:       # second segment's top pin up and over to the ring
            d.rect(top, "Metal1", xr + 2.02, cy - 0.13, xr + 2.98, cy + 3.2)
            d.rect(top, "Metal1", cx + 5.4, cy + 2.9, xr + 2.98, cy + 3.2)
        # base resistor: an even number of rppd segments, both ends on top
        _, _, p = dev[rb]
        n = 2 * int(-(-p["l"] // 64))
        lseg = p["l"] / n
        assert abs(lseg * n - p["l"]) < 1e-6 and nm(lseg) % 5 == 0
        xs, ybody = 18.0, cy + 2.5 - lseg
        d.place(top, d.pcell("rppd", w=f"{p['w']:.3f}u", l=f"{lseg:.3f}u", NumberOfSegments=n),
                xs, ybody + lseg, mirror=True)  # free ends on top, as the rsil
        ytop = ybody + lseg + 0.43
        ea, eb = xs + 0.5, xs + 2 * (n - 1) + 0.5
        d.rect(top, "Metal1", ea - 0.13, ytop - 0.3, ea + 0.13, cy + 3.9)
        via(d, top, "Metal1", "Metal2", ea, cy + 3.8)
        d.rect(top, "Metal2", ea - 0.145, cy + 3.7, channel[vb], cy + 3.9)
        via(d, top, "Metal2", "Metal3", channel[vb], cy + 3.8)
        lines.setdefault(vb, []).append(cy + 3.8)
        d.rect(top, "Metal1", eb - 0.13, ytop - 0.3, eb + 0.13, cy + 5.3)
        via(d, top, "Metal1", "Metal2", eb, cy + 5.2)
        d.rect(top, "Metal2", eb - 0.145, cy + 5.1, xb_x + 0.145, cy + 5.3)
        via(d, top, "Metal2", "Metal3", xb_x, cy + 5.2)
        d.rect(top, "Metal3", xb_x - 0.2, cy - 4.1, xb_x + 0.2, cy + 5.3)
        port(d, top, xb, "Metal3", xb_x, cy - 1.5, 0.4)

    replica("XQ1R", "XRB1R", "XRE1R", 6.0, 140.0, 27.5, "vb1", "xb1", "xe1")
    replica("XQ2R", "XRB2R", "XRE2R", 6.0, 98.0, 39.5, "vb2", "xb2", "xe2")

    # ---- caps: cmim, top plate (TopMetal1) first in the schematic
    def cmim(name, x, y):
        _, _, p = dev[name]
        d.place(top, d.pcell("cmim", w=f"{p['w']:.3f}u", l=f"{p['l']:.3f}u"), x, y)
        return p["w"], p["l"]

    w1, _ = cmim("XCB1R", 66.0, 121.0)     # vb1 over xb1
    wv1, lv1 = cmim("XCV1", 96.0, 111.0)   # vb1 over gnd
    cmim("XCB2R", 66.0, 85.0)              # vb2 over xb2
    cmim("XCV2", 96.0, 82.0)               # vb2 over gnd
    # top plates of each pair joined on TopMetal1; down to Metal4 in the gap
    d.rect(top, "TopMetal1", 91.0, 130.5, 97.0, 133.5)
    via(d, top, "Metal4", "TopMetal1", 94.0, 132.0, 2, 2)
    d.rect(top, "Metal4", channel["vb1"] - 0.3, 131.7, 94.0, 132.3)
    via(d, top, "Metal3", "Metal4", channel["vb1"], 132.0)
    lines["vb1"].append(132.0)
    d.rect(top, "TopMetal1", 91.0, 95.0, 97.0, 98.0)
    d.rect(top, "TopMetal1", 61.4, 89.0, 67.0, 91.2)
    via(d, top, "Metal4", "TopMetal1", 62.5, 90.1, 2, 2)
    d.rect(top, "Metal4", channel["vb2"] - 0.3, 89.8, 62.5, 90.4)
    via(d, top, "Metal3", "Metal4", channel["vb2"], 90.1)
    lines["vb2"].append(90.1)
    # bottom plates of XCB1R, XCB2R: a Metal5 tab to the left, Metal4 to xb
    for yb, xb_x in ((141.0, 27.5), (100.0, 39.5)):
        d.rect(top, "Metal5", 63.0, yb - 1.0, 65.6, yb + 1.0)
        via(d, top, "Metal4", "Metal5", 63.8, yb, 2, 2)
        d.rect(top, "Metal4", xb_x - 0.3, yb - 0.3, 63.8, yb + 0.3)
        via(d, top, "Metal3", "Metal4", xb_x, yb, 2, 2)
    # bottom plates of XCV1, XCV2 to gnd: Metal4 bus at y 79.2 to the gnd line
    d.rect(top, "Metal5", 106.0, 78.4, 108.0, 81.6)
    via(d, top, "Metal4", "Metal5", 107.0, 79.2, 2, 2)
    d.rect(top, "Metal5", 96.0 + wv1 + 0.5, 112.0, 135.6, 114.0)
    via(d, top, "Metal4", "Metal5", 135.0, 113.0, 2, 2)
    d.rect(top, "Metal4", channel["gnd"], 78.9, 135.3, 79.5)
    d.rect(top, "Metal4", 134.7, 78.9, 135.3, 113.3)
    via(d, top, "Metal3", "Metal4", channel["gnd"], 79.2, 2, 2)
    lines["gnd"].append(79.2)

    # ---- channel lines; the ports on the bottom edge
    for net in ("gnd", "vdd", "iref", "en", "vb4"):
        lines[net].append(0.6)
        port(d, top, net, "Metal3", channel[net], 0.6, 2.0 if net in ("gnd", "vdd") else 0.4)
    for net, ys in lines.items():
        half = 1.0 if net in ("gnd", "vdd") else 0.2
        d.rect(top, "Metal3", channel[net] - half, min(ys) - 0.3, channel[net] + half, max(ys) + 0.3)
    return top


DRAW = {"lna_input": draw_lna_input, "lna_bias": draw_lna_bias}


def main():
    want = [c for c in (globals().get("cells") or ",".join(DRAW)).split(",") if c]
    for name in want:
        if name not in DRAW:
            raise RuntimeError(f"core.py: unknown cell {name}; the cells are {', '.join(DRAW)}")
        d = Drawing()
        top = DRAW[name](d)
        d.write(top, os.path.join(OUT, f"{name}.gds"))


main()
