# layout/core.py: the drawn core of liawake-lna, lna_input and lna_bias
#
# Every device is the kit's own. Q1, Q1R and Q2R are the npn13G2 cell of
# sg13g2_pr.gds, which holds one Nx = 1 device, so Q1 is drawn as 16 of them.
# MOS, cmim, rsil, rppd, taps and via stacks are SG13_dev PCells, made one at
# a time. Sizes are read from the schematic lines in ip/, so a changed line
# redraws its device, and LVS compares the two. Wires are plain rectangles.
#
# lna_input (about 118 x 78 um) has rfin's edge at x = 0 and the Ls edge,
# with e1 and gnd, at y = 0. Cin is placed at the west with its bottom plate
# on rfin and its top plate on b1, because the top plate, shielded by the
# bottom one, loads b1 less. Q1's 16 cells form a 4 x 4 array in a gnd frame. Its rows are
# alternately mirrored so that neighbouring rows share a b1 or c1 strap, and
# its letters are point-symmetric about the centre, so every cell has the
# same ballast and via farm. The ballasts lie in the column gaps, and each
# pair's farm climbs to one e1 plate of TopMetal1 that runs down to the Ls
# edge. RB1 is placed over the b1 trunk, RC1 and Rd beside the c1 trunk, and
# Cd and Cfb along the north edge.
#
# lna_bias (about 150 x 148 um) has x = 0 toward Q1. The replicas Q1R and
# Q2R sit at the west with their rsil emitter resistors and rppd base
# resistors, the long rppd in PCell segments that LVS merges. A channel of
# Metal3 lines, one a net, runs between them and the MOS rows. The NMOS sit
# in one ptap ring and the PMOS in one NWell, each mirror interdigitated with
# dummies at its ends. XMPU and XPSW drive sw_n from the east edge, toward
# lna_switch. The cmim caps fill the area above the rows.
#
# Only capacitance is extracted, so wiring resistance and current density
# are set by the drawing alone. e1, c1 and vddsw carry 5 mA and are at least
# 5 um wide where they carry all of it (about 1 mA per um of Metal1 or
# Metal2). The emitter strap's worst resistance is printed, because lna_top's
# RSTRAP and lna_bias's RE1R must hold it.
import math
import os
import re

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
KIT_CELLS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# kit layers (sg13g2.lyp), a metal's pin on datatype 2 and its text on 25
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "EXTBlock": (111, 0),
}

# wide-line spacing, checked before a cell is written: the kit deck's form
# misses two wide lines (rule, space, width, parallel run in um)
WIDE_SPACE = {"Metal1": (("M1.e", 0.22, 0.30, 1.0), ("M1.f", 0.60, 10.0, 10.0))}
for n in range(2, 6):
    WIDE_SPACE[f"Metal{n}"] = ((f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.60, 10.0, 10.0))

# worst sheet resistance of TopMetal1, 21 mohm/sq: the kit's Magic extraction
# technology, section extract, "High-end corner resistances" (18 typical)
RSQ_TM1 = 0.021


class Cell:
    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = pya.Library.library_by_name("SG13_dev")
        self.kit_cells = pya.Layout()
        self.kit_cells.read(KIT_CELLS)
        self.top = self.layout.create_cell(name)

    def pcell(self, name, **params):
        declaration = self.library.layout().pcell_declaration(name)
        if declaration is None:
            raise RuntimeError(f"core.py: the kit has no PCell {name}")
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        return self.layout.create_cell(name, "SG13_dev", values)

    def kit_cell(self, name):
        cell = self.layout.cell(name)
        if cell is None:
            source = self.kit_cells.cell(name)
            if source is None:
                raise RuntimeError(f"core.py: {KIT_CELLS} has no cell {name}")
            cell = self.layout.create_cell(name)
            cell.copy_tree(source)
        return cell

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def put(self, cell, x, y, rotation=0):
        centre = cell.dbbox().transformed(pya.DCplxTrans(1.0, rotation, False, 0, 0)).center()
        self.place(cell, x - centre.x, y - centre.y, rotation)

    def rect(self, layer, x1, y1, x2, y2, datatype=None):
        number, kind = LAYERS[layer]
        shapes = self.top.shapes(self.layout.layer(number, kind if datatype is None else datatype))
        shapes.insert(pya.DBox(x1, y1, x2, y2))

    def via(self, bottom, upper, x, y, columns=1, rows=1, top_columns=None, top_rows=None):
        # TopVia1 half as many a side unless given
        top_columns = top_columns or max(1, columns // 2)
        top_rows = top_rows or max(1, rows // 2)
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows,
                              vt1_columns=top_columns, vt1_rows=top_rows), x, y)

    def via1_array(self, x, y, columns, rows):
        # rows 0.48 um apart beyond 3 x 3 (V1.b1)
        pitch = 0.48 if columns > 3 and rows > 3 else 0.41
        for i in range(columns):
            for j in range(rows):
                vx, vy = x + (i - (columns - 1) / 2) * 0.41, y + (j - (rows - 1) / 2) * pitch
                self.rect("Via1", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)

    def label(self, net, layer, x, y, w=1.0, h=1.0):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, datatype=2)
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(net, pya.DTrans(x, y)))

    def port(self, net, layer, x, y, w=1.2, h=1.2):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        self.label(net, layer, x, y, w - 0.1, h - 0.1)

    def tap(self, kind, x1, y1, x2, y2):
        self.place(self.pcell(kind, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)

    def ring(self, x1, x2, ys, xs):
        # side bars 0.3 um short of the bars (Cnt.b)
        for y in ys:
            self.tap("ptap1", x1, y, x2, y + 1.0)
        for ya, yb in zip(ys, ys[1:]):
            for x in xs:
                self.tap("ptap1", x, ya + 1.3, x + 1.0, yb - 0.3)
                self.rect("pSD", x - 0.03, ya + 0.97, x + 1.03, yb + 0.03)  # pSD.b across the gaps
                self.rect("Metal1", x + 0.08, ya + 0.5, x + 0.92, yb + 0.5)

    def check_wide_space(self):
        for layer, rules in WIDE_SPACE.items():
            metal = pya.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
            for rule, space, width, run in rules:
                wide = metal.sized(-nm(width / 2)).sized(nm(width / 2)) & metal
                pairs = metal.space_check(nm(space), False, pya.Metrics.Euclidian, None, nm(run) + 1, None)
                near = [p.bbox().center() for p in pairs.each()
                        if not pya.Edges([p.first, p.second]).interacting(wide).is_empty()]
                if near:
                    places = ", ".join(f"({c.x / 1000:.3f}, {c.y / 1000:.3f})" for c in near[:3])
                    raise RuntimeError(f"core.py: {self.name} breaks {rule} ({space} um beside a line wider "
                                       f"than {width} um) {len(near)} times, at {places}")

    def write(self):
        self.check_wide_space()
        path = os.path.join("build", "gds", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = pya.SaveLayoutOptions()
        options.add_cell(self.top.cell_index())
        self.layout.write(path, options)
        print(f"core.py: wrote {path}")


def read_devices(path):
    # name -> (nodes, model, {param: value in um})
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
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=")
                    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
                    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}[m.group(2).lower()]
                    params[key.lower()] = float(m.group(1)) * scale
            devices[words[0]] = (nodes[:-1], nodes[-1], params)
    return devices


def nm(microns):
    return int(round(microns * 1000))


def draw_lna_input():
    cell = Cell("lna_input")
    dev = read_devices(os.path.join("ip", "lna_input.sp"))
    size = {n: (p["w"], p["l"]) for n, (_, _, p) in dev.items() if "w" in p}
    hbts = sorted(n for n in dev if n.startswith("XQ1"))
    assert len(hbts) == 16, "core.py: lna_input's Q1 is drawn as 4 x 4 npn13G2"

    # Q1 array, in the npn13G2 cell's own frame (emitter at 0, 0, ballast to +x)
    wb, wc = 2.0, 2.5          # b1 wide for rb, c1 at 2.5 mA each
    gap = 0.4                  # strap to an npn cell's pSD edge
    # ballasts turned, current along x
    rw, rl = size["XRE1A"]
    assert all(size[f"XRE1{n[3:]}"] == (rw, rl) for n in hbts)
    head = rl / 2 + 0.07       # head's inner edge from the ballast's centre
    ballast_x = 3.35 + 0.4 + head + 0.46  # EXTBlock 0.4 um from the cell's pSD
    ballast_pitch = 2 * head + 3.36       # e1 via farm between them
    pair_pitch = 2 * (ballast_x + ballast_pitch / 2)
    middle_gap = 1.0           # pSD to pSD between columns 1 and 2
    columns_x = [0.0, pair_pitch, pair_pitch + 6.7 + middle_gap, 2 * pair_pitch + 6.7 + middle_gap]
    x_sign = [1, -1, 1, -1]
    y_sign = [1, -1, 1, -1]    # straps from the bottom: b1, c1, b1, c1, b1
    ys = [0.0]
    for r in range(1, 4):
        w = wc if r % 2 else wb
        below = 3.78 if y_sign[r - 1] == 1 else 3.33
        above = 3.78 if y_sign[r] == -1 else 3.33
        ys.append(ys[-1] + below + 2 * gap + w + above)
    # letters, rows from the bottom: A E B F, G C H D, L P K O, N J M I
    first = [(0, 0), (0, 2), (1, 1), (1, 3), (0, 1), (0, 3), (1, 0), (1, 2)]
    where = first + [(3 - r, 3 - c) for r, c in first]

    # edges from rfin in
    cin_w, cin_l = size["XCIN"]
    cin_x, cin_y = 1.1, 2.0                    # MIM corner, Metal5 0.6 beyond
    west = cin_x + cin_w + 0.6 + 4.5           # the array's pSD edge
    x0 = west + 3.35
    east = x0 + columns_x[3] + 3.35
    yb0 = 2.0                                  # lowest b1 strap
    rows_y = [yb0 + wb + gap + 3.33 + y for y in ys]
    strap_b = [(yb0, yb0 + wb)]
    strap_c = []
    for r in range(3):
        y1 = rows_y[r] + (3.78 if y_sign[r] == 1 else 3.33) + gap
        (strap_c if r % 2 == 0 else strap_b).append((y1, y1 + (wc if r % 2 == 0 else wb)))
    yt = rows_y[3] + 3.33 + gap
    strap_b.append((yt, yt + wb))
    array_top = yt + wb

    npn = cell.kit_cell("npn13G2")
    ballast = cell.pcell("rsil", w=f"{rw}u", l=f"{rl}u")
    turn = {(1, 1): (0, False), (1, -1): (0, True), (-1, 1): (180, True), (-1, -1): (180, False)}
    for k, name in enumerate(hbts):
        r, c = where[k]
        x, y, sx, sy = x0 + columns_x[c], rows_y[r], x_sign[c], y_sign[r]
        cell.place(npn, x, y, *turn[sx, sy])

        def unit(layer, x1, y1, x2, y2):
            a, b, e, f = x + sx * x1, y + sy * y1, x + sx * x2, y + sy * y2
            cell.rect(layer, min(a, e), min(b, f), max(a, e), max(b, f))

        # ptap on the cell's substrate ring, open where the emitter leaves
        for box in [(-3.15, -3.13, -2.65, 3.58), (-3.15, -3.13, 3.15, -2.63), (-3.15, 3.08, 3.15, 3.58),
                    (2.65, -3.13, 3.15, -0.985), (2.65, 0.97, 3.15, 3.58)]:
            unit("Metal1", *box)
        for i in range(11):
            t = -2.9 + i * 0.58
            unit("Cont", t - 0.08, -2.96, t + 0.08, -2.80)
            unit("Cont", t - 0.08, 3.25, t + 0.08, 3.41)
        for i in range(11):
            t = -2.38 + i * 0.52
            unit("Cont", -2.98, t - 0.08, -2.82, t + 0.08)
            if t < -1.12 or t > 1.10:
                unit("Cont", 2.82, t - 0.08, 2.98, t + 0.08)

        # emitter to its ballast on Metal1 to keep vias out of the 6.2 ohm path
        unit("Metal1", 0.30, -0.785, ballast_x - head, 0.77)
        cell.put(ballast, x + sx * ballast_x, y, 90)

        # base and collector to the straps
        for t in (-0.615, -0.205, 0.205, 0.615):
            unit("Via1", t - 0.095, -1.235, t + 0.095, -1.045)
            unit("Via1", t - 0.095, 1.035, t + 0.095, 1.225)
        unit("Metal2", -0.975, -3.33 - gap - 0.5, 0.975, -1.025)  # M2.e: 0.24 from the cell's emitter plate
        unit("Metal2", -0.925, 1.01, 0.925, 3.78 + gap + 0.5)
        cell.label(dev[name][0][2], "Metal1", x + sx * 3.55, y, 0.3, 1.0)

        if sx == 1:
            # e1 via farm of the pair, about 0.9 ohm typical
            xm = x + ballast_x + ballast_pitch / 2
            cell.rect("Metal1", xm - ballast_pitch / 2 + head, y - 1.8, xm + ballast_pitch / 2 - head, y + 1.8)
            cell.via("Metal1", "TopMetal1", xm, y, 7, 8, 3, 3)
            unit("Metal1", 3.15, -3.13, pair_pitch - 3.15, -2.63)
            unit("Metal1", 3.15, 3.08, pair_pitch - 3.15, 3.58)
        if c == 1:
            unit("Metal1", -2.65, -3.13, -(6.7 + middle_gap - 2.65), 3.58)
        if c in (0, 3):
            unit("Metal1", -2.65, -3.13, -(3.35 + 1.5), 3.58)

    # gnd frame
    fy0, fy1 = yb0 - 0.5, array_top
    cell.tap("ptap1", west - 1.6, fy0, west - 0.6, fy1 + 7.0)
    cell.tap("ptap1", east + 0.6, fy0, east + 1.6, fy1)
    cell.rect("Metal1", east + 0.68, 0.0, east + 1.52, fy0 + 0.5)
    cell.label("gnd", "Metal1", east + 1.1, 0.5, 0.8, 1.0)

    # b1 and c1 straps and trunks
    xtb = (west - 4.2, west - 2.2)
    xtc = east + 2.2                           # c1 trunk, west edge
    for y1, y2 in strap_b:
        cell.rect("Metal2", xtb[0], y1, x0 + columns_x[3] + 0.975, y2)
    for y1, y2 in strap_c:
        cell.rect("Metal2", x0 - 0.925, y1, xtc + 1.0, y2)
    cell.rect("Metal2", xtb[0], strap_b[0][0], xtb[1], array_top + 2.2)
    cell.label("b1", "Metal2", sum(xtb) / 2, strap_b[1][0] - 3.0, 1.0, 1.0)

    # e1 plate over both farm columns, down to the Ls edge
    xf0, xf1 = x0 + ballast_x + ballast_pitch / 2, x0 + columns_x[2] + ballast_x + ballast_pitch / 2
    farm_top = rows_y[3] + 1.8
    ex0, ex1 = xf0 - 3.0, xf1 + 3.0
    cell.rect("TopMetal1", ex0, 0.0, ex1, farm_top + 0.2)
    cell.label("e1", "TopMetal1", (ex0 + ex1) / 2, 1.0, 10.0, 2.0)

    # The squares run to the farthest farm, an upper bound. A via is 9 ohm
    # (Via1 to Via4) or 2.2 ohm (TopVia1) typical, 20 or 4 ohm at the
    # high-end corner (same section).
    squares = (farm_top + 0.2) / (ex1 - ex0)
    print(f"core.py: lna_input emitter strap {squares:.2f} squares, {squares * RSQ_TM1:.3f} ohm")
    r_typ = (4 * 9.0 / 56 + 2.2 / 9) / 8
    r_worst = (4 * 20.0 / 56 + 4.0 / 9) / 8
    print(f"core.py: lna_input emitter via farms {r_typ:.3f} ohm typical, {r_worst:.3f} ohm worst, the 8 in parallel")
    print(f"core.py: lna_input emitter strap and farms, worst: {squares * RSQ_TM1 + r_worst:.3f} ohm")

    # Cin, fed at the middle b1 strap
    cell.place(cell.pcell("cmim", w=f"{cin_w}u", l=f"{cin_l}u"), cin_x, cin_y)
    cell.label("rfin", "Metal5", cin_x - 0.1, cin_y + cin_l / 2, 0.8, 4.0)
    yb1 = sum(strap_b[1]) / 2
    cell.via("Metal2", "TopMetal1", sum(xtb) / 2, yb1, 4, 4)
    cell.rect("TopMetal1", cin_x + cin_w - 1.0, yb1 - 2.5, xtb[1] + 0.05, yb1 + 2.5)

    def head_pads(x, y, w, l, outer, rows):
        # pads beyond both heads
        below = (y - outer - 1.5, y - 0.07 - (outer - 0.33))
        above = (y + l + 0.07 + (outer - 0.33), y + l + outer + 1.5)
        for y1, y2 in (below, above):
            cell.rect("Metal1", x + 0.02, y1, x + w - 0.02, y2)
            cell.via1_array(x + w / 2, (y1 + y2) / 2, max(1, int((w - 0.2) / 0.41)), rows)
            cell.rect("Metal2", x, y1, x + w, y2)

    # RB1 over the b1 trunk, the north edge above the tallest part
    rbw, rbl = size["XRB1"]
    rcw, rcl = size["XRC1"]
    dw, dl = size["XCD"]
    y_north = math.ceil(array_top + max(2.9 + rcl + 3.0, 4.0 + dl + 4.0, 2.6 + rbl + 3.0))
    xr = sum(xtb) / 2 - rbw / 2
    yr = array_top + 2.6
    cell.place(cell.pcell("rppd", w=f"{rbw}u", l=f"{rbl}u"), xr, yr)
    head_pads(xr, yr, rbw, rbl, 0.43, 2)
    cell.rect("Metal2", xr, yr + rbl + 0.13, xr + rbw, y_north)
    cell.label("vb1", "Metal2", xr + rbw / 2, y_north - 0.5, rbw, 1.0)

    # c1 trunk 5 um wide where it carries all 5 mA, then RC1
    cell.rect("Metal2", xtc, strap_c[0][0], xtc + 2.5, strap_c[1][1])
    yrc = array_top + 2.9
    cell.rect("Metal2", xtc, strap_c[1][0], xtc + 5.0, yrc - 0.07)
    cell.label("c1", "Metal2", xtc + 1.25, strap_c[0][1] + 3.0, 1.0, 1.0)
    xrc = xtc + 2.5 - rcw / 2
    cell.place(cell.pcell("rsil", w=f"{rcw}u", l=f"{rcl}u"), xrc, yrc)
    head_pads(xrc, yrc, rcw, rcl, 0.33, 4)
    cell.rect("Metal2", xtc, yrc + rcl + 0.07, xtc + 5.0, y_north)
    cell.label("vddsw", "Metal2", xtc + 2.5, y_north - 0.5, 4.0, 1.0)

    # Rd turned beside the trunk, ld1 to the east edge
    rdw, rdl = size["XRD"]
    yrd = (strap_c[1][0] + yrc) / 2
    xrd = xtc + 5.0 + 1.6 + 1.5 + rdl / 2
    cell.put(cell.pcell("rsil", w=f"{rdw}u", l=f"{rdl}u"), xrd, yrd, 90)
    for s in (-1, 1):
        xh = xrd + s * (rdl / 2 + 0.2)
        cell.rect("Metal1", min(xh, xh + s * 1.8), yrd - rdw / 2 + 0.02, max(xh, xh + s * 1.8), yrd + rdw / 2 - 0.02)
        cell.via1_array(xh + s * 1.05, yrd, 3, int((rdw - 0.5) / 0.41))
    cell.rect("Metal2", xtc + 4.0, yrd - rdw / 2, xrd - rdl / 2 - 0.2 - 0.2, yrd + rdw / 2)
    xl = xrd + rdl / 2 + 0.2
    cell.rect("Metal2", xl + 0.2, yrd - rdw / 2, xl + 2.4, yrd + rdw / 2)
    cell.label("ld1", "Metal2", xl + 2.0, yrd, 0.6, 2.0)

    # Cfb from the top b1 strap to the c1 trunk
    fw, fl = size["XCFB"]
    fx1 = xtc - 4.0
    fx0, fy = fx1 - fw, array_top + 2.2
    cell.place(cell.pcell("cmim", w=f"{fw}u", l=f"{fl}u"), fx0, fy)
    xs = fx0 - 3.0
    cell.rect("Metal2", xs - 1.2, strap_b[-1][0], xs + 1.2, array_top + 1.7)
    cell.via("Metal2", "TopMetal1", xs, array_top + 0.9, 4, 4)
    cell.rect("TopMetal1", xs - 1.0, array_top - 0.15, fx0 + 0.5, fy + 2.0)
    cell.via("Metal2", "Metal5", xtc + 1.0, array_top + 0.9, 4, 4)
    cell.rect("Metal5", fx1, array_top + 0.2, xtc + 1.8, array_top + 1.8)

    # Cd, bottom plate to the gnd frame
    dx0, dy0 = west + 2.0, array_top + 4.0
    cell.place(cell.pcell("cmim", w=f"{dw}u", l=f"{dl}u"), dx0, dy0)
    yg = dy0 + 1.5
    cell.rect("Metal1", west - 1.52, yg - 1.0, dx0 + 1.2, yg + 1.0)
    cell.via("Metal1", "Metal5", dx0 + 0.3, yg, 4, 4)
    cell.rect("TopMetal1", dx0 + dw / 2 - 2.5, dy0 + dl - 1.0, dx0 + dw / 2 + 2.5, y_north)
    cell.label("cd", "TopMetal1", dx0 + dw / 2, y_north - 1.0, 4.0, 2.0)
    return cell


def fingers(w_um, ng):
    # Units of one or two equal fingers, each a multiple of 10 nm, because
    # the PCells lose their contacts otherwise.
    grains = nm(w_um) // 10
    assert grains * 10 == nm(w_um), f"W = {w_um} um is no multiple of 10 nm"
    base, rest = divmod(grains, ng)
    f = [base + 1] * rest + [base] * (ng - rest)
    units, i = [], 0
    while i < len(f):
        if i + 1 < len(f) and f[i] == f[i + 1]:
            units.append((20 * f[i], 2))
            i += 2
        else:
            units.append((10 * f[i], 1))
            i += 1
    return units


def interleave(counts):
    # k-th of n units at (k + 1/2) / n
    keys = sorted(((k + 0.5) / n, i, name) for i, (name, n) in enumerate(counts) for k in range(n))
    return [name for _, _, name in keys]


def unit_width(u):
    return 0.3 + u["ng"] * (u["l"] + 0.38)


class Row:
    # MOS units (w in nm, l in um) on a rail, one Metal2 track a net at the
    # height that sd gives. A dummy's gate goes to its first strip.
    def __init__(self, cell, x0, y0, units, sd, rail):
        self.cell = cell
        self.tracks = {}  # (net, "sd" or "g") -> [y, xmin, xmax]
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
            pitch = l + 0.38
            cell.place(cell.pcell(u["kind"], w=f"{u['w'] / 1000:.3f}u", l=f"{l:.3f}u", ng=str(ng)), x, y0)
            for i in range(ng + 1):
                net = u["s"] if i % 2 == 0 else u["d"]
                sx = x + 0.15 + i * pitch
                if net == rail:
                    cell.rect("Metal1", sx - 0.08, y0 - 1.3, sx + 0.08, y0 + 0.1)
                else:
                    ty = sd[net]
                    assert ty + 0.3 < wf, f"track {net} above the {wf} um finger"
                    cell.via("Metal1", "Metal2", sx, y0 + ty)
                    self.use((net, "sd"), y0 + ty, sx)
            gx = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
            cell.rect("GatPoly", x + 0.34, y0 + wf + 0.1, gx[-1] + l / 2, y0 + wf + 0.6)
            for cx in gx:
                cell.via("GatPoly", "Metal1", cx, y0 + wf + 0.4)
            cell.rect("Metal1", gx[0] - 0.13, y0 + wf + 0.3, gx[-1] + 0.13, y0 + wf + 0.5)
            if u["g"] == rail:
                cell.rect("Metal1", x + 0.07, y0 + wf - 0.1, x + 0.23, y0 + wf + 0.5)
                cell.rect("Metal1", x + 0.07, y0 + wf + 0.3, gx[0] + 0.13, y0 + wf + 0.5)
            else:
                xc = (gx[0] + gx[-1]) / 2
                cell.rect("Metal1", xc - 0.13, y0 + wf + 0.3, xc + 0.13, gy[u["g"]] + 0.1)
                cell.via("Metal1", "Metal2", xc, gy[u["g"]])
                self.use((u["g"], "g"), gy[u["g"]], xc)
            x += unit_width(u) + u.get("gap", 0.6)
        self.x0, self.x1 = x0, x - 0.6
        # one ThickGateOx a row (TGO.e), and on PMOS one pSD (pSD.b)
        if units[0]["kind"] == "pmosHV":
            cell.rect("pSD", x0 - 0.18, y0 - 0.4, self.x1 + 0.18, y0 + wf_max + 0.4)
        cell.rect("ThickGateOx", x0 - 0.62, y0 - 0.62, self.x1 + 0.62, y0 + wf_max + 0.62)
        self.top = y0 + wf_max + 1.0 + 0.6 * max(0, len(gates) - 1) + 0.7

    def use(self, key, y, x):
        track = self.tracks.setdefault(key, [y, x, x])
        track[1], track[2] = min(track[1], x), max(track[2], x)

    def draw(self, channel, lines, right=None, wide=None):
        # tracks to their channel lines
        for (net, _), (y, xa, xb) in self.tracks.items():
            if net in channel:
                xa = min(xa, channel[net])
                self.cell.via("Metal2", "Metal3", channel[net], y)
                lines.setdefault(net, []).append(y)
            if right and net in right:
                xb = max(xb, right[net])
            h = (wide or {}).get(net, 0.2) / 2
            self.cell.rect("Metal2", xa - 0.145, y - h, xb + 0.145, y + h)


def draw_lna_bias():
    cell = Cell("lna_bias")
    dev = read_devices(os.path.join("ip", "lna_bias.sp"))

    def mos(name, kind, w=None, ng=None):
        nodes, _, p = dev[name]
        return {"kind": kind, "w": nm(w if w is not None else p["w"]), "ng": ng or int(p.get("ng", 1)),
                "l": p["l"], "d": nodes[0], "g": nodes[1], "s": nodes[2]}

    def mirror(names, kind, rail):
        # interleaved units, a dummy at each end
        pools = {}
        for n in names:
            p = dev[n][2]
            pools[n] = [mos(n, kind, w=w / 1000, ng=ng) for w, ng in fingers(p["w"], int(p.get("ng", 1)))]
        order = interleave([(n, len(pools[n])) for n in names])
        p0 = dev[names[0]][2]
        dummy = {"kind": kind, "w": 2 * nm(p0["w"] / p0["ng"]), "ng": 2, "l": p0["l"],
                 "d": rail, "g": rail, "s": rail}
        return [dummy] + [pools[n].pop(0) for n in order] + [dict(dummy)]

    # channel lines
    names = ["iref", "en", "na", "ns", "nb", "nk", "pg", "k", "y", "vb4", "sw_n", "vb1", "vb2"]
    channel = {"gnd": 43.0, "vdd": 45.6}
    channel.update({n: 47.3 + i for i, n in enumerate(names)})
    lines = {}  # net -> heights of its vias on the channel line
    x0 = 63.5

    # NMOS switches and detector, then the iref mirror
    sw = [mos(n, "nmosHV") for n in ("XSNA", "XSNS", "XSNB1", "XSNB2", "XSNK", "XNY", "XM4R")]
    y0 = 3.0
    rows = [Row(cell, x0, y0, sw, {"y": 0.8, "vb4": 1.6, "nb2": 2.4, "pg": 3.2, "na": 4.0,
                                   "sw_n": 4.8, "ns": 5.6, "nb": 6.4, "nk": 7.2}, "gnd")]
    bars = [y0 - 2.0]
    y0 = rows[-1].top + 2.0
    bars.append(y0 - 2.0)
    nmir = mirror(["XMN0", "XMNA", "XMNS", "XMNB", "XMNK"], "nmosHV", "gnd")
    rows.append(Row(cell, x0, y0, nmir, {"iref": 1.0, "na": 2.2, "ns": 3.4, "pg": 4.6,
                                         "k": 5.8, "nb": 7.0, "nk": 8.2}, "gnd"))
    ytop = rows[-1].top
    bars.append(ytop)
    assert max(r.x1 for r in rows) + 1.0 < x0 + 44, "NMOS rows longer than their ring"
    cell.ring(x0 - 2.5, x0 + 46, bars, [x0 - 2.5, x0 + 45])
    for yb in bars:
        cell.via("Metal1", "Metal2", x0 - 2.0, yb + 0.5)
        cell.rect("Metal2", channel["gnd"], yb + 0.4, x0 - 2.0, yb + 0.6)
        cell.via("Metal2", "Metal3", channel["gnd"], yb + 0.5)
        lines.setdefault("gnd", []).append(yb + 0.5)

    # PMOS pg mirror, then the small PMOS and the sw_n drive
    y0 = ytop + 5.0
    nw_bottom = y0 - 2.6
    cell.tap("ntap1", x0 - 1.5, y0 - 2.0, x0 + 85, y0 - 1.0)
    bars = [y0 - 2.0]
    pmir = mirror(["XMP0", "XMP1", "XMP2", "XMP4"], "pmosHV", "vdd")
    rows.append(Row(cell, x0, y0, pmir, {"pg": 1.5, "vb1": 3.5, "vb2": 5.5, "vb4": 7.5}, "vdd"))
    y0 = rows[-1].top + 2.0
    cell.tap("ntap1", x0 - 1.5, y0 - 2.0, x0 + 85, y0 - 1.0)
    bars.append(y0 - 2.0)
    misc = [mos(n, "pmosHV") for n in ("XSP0", "XPK", "XPY", "XMPU", "XPSW")]
    # XMPU and XPSW at the right edge (x 148), toward lna_switch
    misc[2]["gap"] = 148.0 - x0 - sum(unit_width(u) for u in misc) - 0.6 * 3
    rows.append(Row(cell, x0, y0, misc, {"k": 0.45, "pg": 0.95, "y": 1.45, "sw_n": 4.0}, "vdd"))
    ytop = rows[-1].top
    cell.tap("ntap1", x0 - 1.5, ytop, x0 + 85, ytop + 1.0)
    bars.append(ytop)
    cell.rect("NWell", x0 - 2.2, nw_bottom, max(x0 + 85.6, rows[-1].x1 + 0.8), ytop + 1.6)
    for yb in bars:
        # Metal2 along the bar halves its drop
        for i in range(18):
            cell.via("Metal1", "Metal2", x0 - 1.0 + 5.0 * i, yb + 0.5)
        cell.rect("Metal2", x0 - 1.2, yb + 0.2, x0 + 84.2, yb + 0.8)
        cell.rect("Metal2", channel["vdd"], yb + 0.4, x0 - 1.0, yb + 0.6)
        cell.via("Metal2", "Metal3", channel["vdd"], yb + 0.5)
        lines.setdefault("vdd", []).append(yb + 0.5)

    # sw_n 0.6 um wide, because it moves the header's 25 pF in a few ns
    for i, row in enumerate(rows):
        row.draw(channel, lines, right={"sw_n": 149.0} if i == 3 else None,
                 wide={"sw_n": 0.6} if i == 3 else None)
    cell.port("sw_n", "Metal2", 149.0, rows[3].tracks[("sw_n", "sd")][0])

    def replica(rb, re, cx, cy, xb_x, vb, xb, xe):
        cell.place(cell.kit_cell("npn13G2"), cx, cy)
        cell.ring(cx - 5.5, cx + 5.5, [cy - 5.5, cy + 5.3], [cx - 5.5, cx + 4.5])
        cell.via("Metal1", "Metal2", cx + 5.0, cy - 2.0)
        cell.rect("Metal2", cx + 5.0, cy - 2.1, channel["gnd"], cy - 1.9)
        cell.via("Metal2", "Metal3", channel["gnd"], cy - 2.0)
        lines.setdefault("gnd", []).append(cy - 2.0)

        # collector to vb
        cell.rect("Metal1", cx - 0.925, cy + 1.01, cx + 0.925, cy + 4.45)
        cell.via("Metal1", "Metal2", cx, cy + 4.3)
        cell.rect("Metal2", 0.1, cy + 4.2, channel[vb], cy + 4.4)
        cell.via("Metal2", "Metal3", channel[vb], cy + 4.3)
        lines.setdefault(vb, []).append(cy + 4.3)
        cell.port(vb, "Metal2", 0.7, cy + 4.3)

        # base to the xb line
        cell.rect("Metal1", cx - 0.975, cy - 4.15, cx + 0.975, cy - 1.02)
        cell.via("Metal1", "Metal2", cx, cy - 4.0)
        cell.rect("Metal2", cx - 0.145, cy - 4.1, xb_x, cy - 3.9)
        cell.via("Metal2", "Metal3", xb_x, cy - 4.0)

        # emitter resistor, one segment where it fits in the ring. The PCell
        # joins segments at the top, so it is mirrored to bring the free ends up.
        p = dev[re][2]
        n = 1 if p["l"] <= 5 else 2
        xr = cx + 7.0
        cell.rect("Metal2", cx - 0.925, cy - 0.785, xr + 0.8, cy + 0.77)
        cell.port(xe, "Metal2", cx + 2.9, cy)
        lseg = p["l"] / n
        yb = cy - lseg - 0.2
        cell.place(cell.pcell("rsil", w=f"{p['w']:.3f}u", l=f"{lseg:.3f}u", NumberOfSegments=n),
                   xr, yb + lseg, mirror=True)
        cell.via("Metal1", "Metal2", xr + 0.5, cy)
        if n == 1:
            cell.rect("Metal1", cx + 5.4, yb - 0.33, xr + 0.98, yb - 0.07)
        else:
            cell.rect("Metal1", xr + 2.02, cy - 0.13, xr + 2.98, cy + 3.2)
            cell.rect("Metal1", cx + 5.4, cy + 2.9, xr + 2.98, cy + 3.2)

        # base resistor, an even number of segments
        p = dev[rb][2]
        n = 2 * int(-(-p["l"] // 64))
        lseg = p["l"] / n
        assert abs(lseg * n - p["l"]) < 1e-6 and nm(lseg) % 5 == 0
        xs, ybody = 18.0, cy + 2.5 - lseg
        cell.place(cell.pcell("rppd", w=f"{p['w']:.3f}u", l=f"{lseg:.3f}u", NumberOfSegments=n),
                   xs, ybody + lseg, mirror=True)
        ytop = ybody + lseg + 0.43
        ea, eb = xs + 0.5, xs + 2 * (n - 1) + 0.5
        cell.rect("Metal1", ea - 0.13, ytop - 0.3, ea + 0.13, cy + 3.9)
        cell.via("Metal1", "Metal2", ea, cy + 3.8)
        cell.rect("Metal2", ea - 0.145, cy + 3.7, channel[vb], cy + 3.9)
        cell.via("Metal2", "Metal3", channel[vb], cy + 3.8)
        lines.setdefault(vb, []).append(cy + 3.8)
        cell.rect("Metal1", eb - 0.13, ytop - 0.3, eb + 0.13, cy + 5.3)
        cell.via("Metal1", "Metal2", eb, cy + 5.2)
        cell.rect("Metal2", eb - 0.145, cy + 5.1, xb_x + 0.145, cy + 5.3)
        cell.via("Metal2", "Metal3", xb_x, cy + 5.2)
        cell.rect("Metal3", xb_x - 0.2, cy - 4.1, xb_x + 0.2, cy + 5.3)
        cell.port(xb, "Metal3", xb_x, cy - 1.5, 0.4)

    replica("XRB1R", "XRE1R", 6.0, 140.0, 27.5, "vb1", "xb1", "xe1")
    replica("XRB2R", "XRE2R", 6.0, 98.0, 39.5, "vb2", "xb2", "xe2")

    # caps, top plate first in the schematic
    def cmim(name, x, y):
        p = dev[name][2]
        cell.place(cell.pcell("cmim", w=f"{p['w']:.3f}u", l=f"{p['l']:.3f}u"), x, y)
        return p["w"]

    cmim("XCB1R", 66.0, 121.0)
    wv1 = cmim("XCV1", 96.0, 111.0)
    cmim("XCB2R", 66.0, 85.0)
    cmim("XCV2", 96.0, 82.0)

    # top plates
    cell.rect("TopMetal1", 91.0, 130.5, 97.0, 133.5)
    cell.via("Metal4", "TopMetal1", 94.0, 132.0, 2, 2)
    cell.rect("Metal4", channel["vb1"] - 0.3, 131.7, 94.0, 132.3)
    cell.via("Metal3", "Metal4", channel["vb1"], 132.0)
    lines["vb1"].append(132.0)
    cell.rect("TopMetal1", 91.0, 95.0, 97.0, 98.0)
    cell.rect("TopMetal1", 61.4, 89.0, 67.0, 91.2)
    cell.via("Metal4", "TopMetal1", 62.5, 90.1, 2, 2)
    cell.rect("Metal4", channel["vb2"] - 0.3, 89.8, 62.5, 90.4)
    cell.via("Metal3", "Metal4", channel["vb2"], 90.1)
    lines["vb2"].append(90.1)

    # XCB1R and XCB2R bottom plates
    for yb, xb_x in ((141.0, 27.5), (100.0, 39.5)):
        cell.rect("Metal5", 63.0, yb - 1.0, 65.6, yb + 1.0)
        cell.via("Metal4", "Metal5", 63.8, yb, 2, 2)
        cell.rect("Metal4", xb_x - 0.3, yb - 0.3, 63.8, yb + 0.3)
        cell.via("Metal3", "Metal4", xb_x, yb, 2, 2)

    # XCV1 and XCV2 bottom plates
    cell.rect("Metal5", 106.0, 78.4, 108.0, 81.6)
    cell.via("Metal4", "Metal5", 107.0, 79.2, 2, 2)
    cell.rect("Metal5", 96.0 + wv1 + 0.5, 112.0, 135.6, 114.0)
    cell.via("Metal4", "Metal5", 135.0, 113.0, 2, 2)
    cell.rect("Metal4", channel["gnd"], 78.9, 135.3, 79.5)
    cell.rect("Metal4", 134.7, 78.9, 135.3, 113.3)
    cell.via("Metal3", "Metal4", channel["gnd"], 79.2, 2, 2)
    lines["gnd"].append(79.2)

    # ports on the bottom edge, channel lines
    for net in ("gnd", "vdd", "iref", "en", "vb4"):
        lines[net].append(0.6)
        cell.port(net, "Metal3", channel[net], 0.6, 2.0 if net in ("gnd", "vdd") else 0.4)
    for net, ys in lines.items():
        half = 1.0 if net in ("gnd", "vdd") else 0.2
        cell.rect("Metal3", channel[net] - half, min(ys) - 0.3, channel[net] + half, max(ys) + 0.3)
    return cell


for draw in (draw_lna_input, draw_lna_bias):
    draw().write()
