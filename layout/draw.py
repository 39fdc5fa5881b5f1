#!/usr/bin/env python3
"""Draws tq_xgm and tq_core from the kit's npn13G2 cell and the rsil unit that the kit's PCell made
(layout/rsil_unit.py), writes build/gds/tq_xgm.gds and build/gds/tq_core.gds, and prints the wire
figures measured from the drawn geometry (NAME = number; the configurations' bench "layout").

    python3 layout/draw.py [--out build/gds] [--unit build/gds/rsil_unit.gds] [--only CELL]
                           [--netlist EXTRACTED.spice] [--same BUILT.gds]

Each npn13G2 sits in a slot of a row; its collector strip goes up on a Metal2 stub, its base strip
down, to horizontal Metal3 tracks over the row; its emitter pad meets the row's emitter track.
Metal4 spines near the array's centre column join the rows, and the port labels sit on the spines
at the array's centre, where the Y pair, the diodes and the load legs feed them. Substrate ties
(ptap strips) lie between all rows. The rsil units lie in a bank under the array, joined by short
Metal1 links at their ends (nested, never crossing). Each string's end leaves on a wide pad stacked
up to TopMetal1, and a TopMetal1 band carries it to the centre rows, where a Metal5 strip lands it
on its spine; the bands and arms stay under 30 um, the width that needs slits.
"""
import argparse
import datetime
import os
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wires  # noqa: E402

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
PRIMITIVES = f"{PDK}/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# layers (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV, GATPOLY, CONT, PSD, M1, M2, M3, M4, M5, TM1 = 1, 5, 6, 14, 8, 10, 30, 50, 67, 126
VIA1, VIA2, VIA3, VIA4, TV1 = 19, 29, 49, 66, 125
METAL = {"M1": M1, "M2": M2, "M3": M3, "M4": M4, "M5": M5, "TM1": TM1}
VIA_BELOW = {"M2": VIA1, "M3": VIA2, "M4": VIA3, "M5": VIA4, "TM1": TV1}
ORDER = ["M1", "M2", "M3", "M4", "M5", "TM1"]
TOP_VIA = {"size": 0.42, "space": 0.42, "margin": 0.42}   # TopVia1 with TopMetal1's enclosure

GRID = 0.005                 # drawing grid
STAMP = datetime.datetime(2026, 1, 1)   # a fixed GDS date: the same script gives the same file

# npn13G2 cell (sg13g2_pr.gds, origin at the emitter): collector strip on Metal1 at y 1.02..1.26,
# base strip at -1.25..-1.01, emitter pad on Metal2
PX, PY = 6.7, 7.71           # slot pitch: cells abut in x; a ptap strip between rows
E_PAD = (-0.925, -0.77, 0.925, 0.785)
TIE_Y = 4.08                 # ptap strip centre above a row's origin
STUB = 0.22                  # half width of the Metal2 pin stubs

# Metal3 tracks over a row (y0, y1 from the row origin)
UP = [(1.45, 1.95), (2.25, 2.75), (3.05, 3.55)]
DOWN = [(-1.95, -1.45), (-2.75, -2.25), (-3.55, -3.05)]

SPINE_W = 1.2                # Metal4 spines
TM1_SPACE = 1.64             # TopMetal1 space (TM1.b)
PAD_W = 13.6                 # lead pads at the bank's ends, out from the contacts
NECK = 0.5                   # Metal1 from a string's contact to the first vias of its pad
BAND_W = 28.0                # lead bands and arms, under the 30 um that needs slits (Slt.c)
STRIP_L = 8.5                # OP and ON landing strips, above and below the Y arms
LAND_W = 2.0                 # an emitter spine where its lead lands: 0.4 um from its neighbours

RES_PITCH = 1.8              # rsil units side by side in the bank
ADJ_W = 1.3                  # Metal1 link between adjacent units, out from the contacts
BRACKET_W = 2.5              # Metal1 link that steps over other units
STUB_H = 1.3                 # its stubs out from the contacts
LANE = 2.9                   # lane pitch of nested links


def dummy_cell(lib, npn):
    """A dummy slot: the npn13G2 cell's outline (its Activ ring in pSD) without the transistor.
    A shorted dummy transistor stays in the extracted netlist as a device at zero bias, and such
    devices made the operating point singular in gmin stepping."""
    for c in lib.cells:
        if c.name == "npn13G2_dummy":
            return c
    ring = gdstk.Cell("npn13G2_dummy")
    for p in npn.polygons:
        if (p.layer, p.datatype) in ((ACTIV, 0), (PSD, 0)):
            ring.add(p.copy())
    if len(ring.polygons) != 2:
        raise SystemExit("draw.py: the npn13G2 cell has no single Activ ring in pSD")
    lib.add(ring)
    return ring


class Drawing:
    """One block: a gdstk cell and the kit cells it places."""

    def __init__(self, name, lib, npn, rsil):
        self.cell = gdstk.Cell(name)
        lib.add(self.cell)
        self.npn, self.rsil = npn, rsil
        self.ring = dummy_cell(lib, npn)

    def rect(self, layer, x0, y0, x1, y1, datatype=0):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        x0, y0, x1, y1 = (round(v / GRID) * GRID for v in (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def vias(self, lower, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.06):
        """Fills the overlap x0..x1, y0..y1 of two metals with vias from `lower` to the next metal
        up; returns the count (at least one, else the drawing is wrong)."""
        layer = VIA_BELOW[ORDER[ORDER.index(lower) + 1]]
        nx = int((x1 - x0 - 2 * margin + space) // (size + space))
        ny = int((y1 - y0 - 2 * margin + space) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a via in {x0:.3f},{y0:.3f} {x1:.3f},{y1:.3f}")
        sx = x0 + (x1 - x0 - (nx * size + (nx - 1) * space)) / 2
        sy = y0 + (y1 - y0 - (ny * size + (ny - 1) * space)) / 2
        for i in range(nx):
            for j in range(ny):
                xa, ya = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, xa, ya, xa + size, ya + size)
        return nx * ny

    def label(self, net, metal, x, y, half=0.3):
        layer = METAL[metal]
        self.rect(layer, x - half, y - half, x + half, y + half, datatype=2)
        self.cell.add(gdstk.Label(net, (x, y), layer=layer, texttype=25))

    def place_npn(self, x, y, dummy=False):
        self.cell.add(gdstk.Reference(self.ring if dummy else self.npn, (x, y)))

    def place_rsil(self, x, y):
        """rsil unit turned to run along x: body from x to x + l at height y."""
        self.cell.add(gdstk.Reference(self.rsil, (x, y), rotation=-1.5707963267948966))


# rows of npn13G2 slots

def unit(kind, c="VSS", b="VSS", e="VSS"):
    return {"kind": kind, "C": c, "B": b, "E": e}


DUMMY = unit("dummy")
E_ONE = [(-0.45, 0.45)]
E_TWO = [(-0.6, -0.15), (0.15, 0.6)]


def bands(row):
    """net -> (y0, y1) of its Metal3 track over the row, from the origin."""
    out = {}
    e = row.get("e", [])
    for net, band in zip(e, E_ONE if len(e) == 1 else E_TWO):
        out[net] = ("e", band)
    for net, band in zip(row.get("up", []), row.get("up_bands", UP)):
        out[net] = ("up", band)
    for net, band in zip(row.get("down", []), row.get("down_bands", DOWN)):
        out[net] = ("down", band)
    return out


def draw_npn_rows(d, rows, spines, x_left):
    """rows: list of dicts (bottom to top): 'units' (one per slot), and the nets of its Metal3
    tracks, 'e' (over the emitters, one or two), 'up' and 'down'. spines: net -> x of its Metal4
    spine. Returns the units placed [(row, slot, x, y, unit)], the tracks
    [(row, net, x0, x1, y0, y1)] and the array's width."""
    placed, tracks = [], []
    n_slots = max(len(r["units"]) for r in rows)
    width = n_slots * PX
    for ri, row in enumerate(rows):
        y = ri * PY
        bd = bands(row)
        for si, u in enumerate(row["units"]):
            x = x_left + (si + 0.5) * PX
            d.place_npn(x, y, dummy=u["kind"] == "dummy")
            placed.append((ri, si, x, y, u))
            draw_pins(d, u, x, y, bd)
        for net, (_, band) in bd.items():
            xs = [x_left + (si + 0.5) * PX for si, u in enumerate(row["units"])
                  if u["kind"] != "dummy" and net in (u["C"], u["B"], u["E"])]
            if net not in spines:
                raise ValueError(f"track {net} has no spine")
            xs.append(spines[net])
            lo, hi = min(xs) - 1.3, max(xs) + 1.3
            d.rect(M3, lo, y + band[0], hi, y + band[1])
            tracks.append((ri, net, lo, hi, y + band[0], y + band[1]))
    # ptap strips below every row and above the last
    for ri in range(-1, len(rows)):
        yt = ri * PY + TIE_Y
        d.rect(PSD, x_left - 1.2, yt - 0.3, x_left + width + 1.2, yt + 0.3)
        d.rect(ACTIV, x_left - 1.0, yt - 0.25, x_left + width + 1.0, yt + 0.25)
        d.rect(M1, x_left - 1.0, yt - 0.2, x_left + width + 1.0, yt + 0.2)
        n = int((width + 2.0 - 0.3) // 0.5)
        for k in range(n):
            xc = x_left - 1.0 + 0.23 + k * 0.5
            d.rect(CONT, xc - 0.08, yt - 0.08, xc + 0.08, yt + 0.08)
    # Metal1 bars join the strips at both ends of the rows
    y_lo, y_hi = -PY + TIE_Y - 0.2, (len(rows) - 1) * PY + TIE_Y + 0.2
    for xb in (x_left - 2.2, x_left + width + 1.0):
        d.rect(M1, xb, y_lo, xb + 1.2, y_hi)
    # spines and their vias onto each track of their net
    for net, xs in spines.items():
        mine = [t for t in tracks if t[1] == net]
        if not mine:
            raise ValueError(f"spine {net} meets no track")
        y0, y1 = min(t[4] for t in mine), max(t[5] for t in mine)
        d.rect(M4, xs - SPINE_W / 2, y0, xs + SPINE_W / 2, y1)
        for t in mine:
            d.vias("M3", xs - SPINE_W / 2, t[4], xs + SPINE_W / 2, t[5])
    return placed, tracks, width


def draw_pins(d, u, x, y, bd):
    """Via1 on the collector and base strips, Metal2 stubs to the tracks, Via2 at the tracks."""
    if u["kind"] == "dummy":
        return
    cy, by = y + 1.14, y - 1.13
    d.rect(VIA1, x - 0.095, cy - 0.095, x + 0.095, cy + 0.095)
    d.rect(VIA1, x - 0.095, by - 0.095, x + 0.095, by + 0.095)
    if u["kind"] == "cb":
        # base tied to collector on Metal2 round the emitter pad
        d.rect(M2, x - STUB, by - 0.55, x + STUB, by + 0.11)
        d.rect(M2, x - STUB, by - 0.55, x + 1.65, by - 0.3)
        d.rect(M2, x - STUB, cy + 0.3, x + 1.65, cy + 0.55)
        d.rect(M2, x + 1.25, by - 0.55, x + 1.65, cy + 0.55)
    side, (lo, hi) = bd[u["C"]]
    if side != "up":
        raise ValueError(f"collector net {u['C']} has no track above the row")
    d.rect(M2, x - STUB, cy - 0.1, x + STUB, y + hi)
    via2(d, x, y + (lo + hi) / 2)
    if u["kind"] != "cb":
        side, (lo, hi) = bd[u["B"]]
        if side != "down":
            raise ValueError(f"base net {u['B']} has no track below the row")
        d.rect(M2, x - STUB, y + lo, x + STUB, by + 0.11)
        via2(d, x, y + (lo + hi) / 2)
    side, (lo, hi) = bd[u["E"]]
    if side != "e":
        raise ValueError(f"emitter net {u['E']} has no track over the emitters")
    d.vias("M2", x + E_PAD[0], y + max(lo, E_PAD[1]), x + E_PAD[2], y + min(hi, E_PAD[3]),
           margin=0.05)


def via2(d, x, y):
    d.rect(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# the resistor bank

def link_plan(order, strings):
    """The links of each string: consecutive units joined at alternate ends, starting at the end
    that strings[name]['first'] names. Raises if two links at one end cross (Metal1 only)."""
    rows = {}
    for k, name in enumerate(order):
        rows.setdefault(name, []).append(k)
    plan, at_end = {}, {"L": [], "R": []}
    for name, spec in strings.items():
        if name not in rows:
            raise ValueError(f"string {name} has no unit in the bank")
        side, links = spec["first"], []
        for a, b in zip(rows[name], rows[name][1:]):
            links.append((side, a, b))
            at_end[side].append((a, b))
            side = "R" if side == "L" else "L"
        plan[name] = links
    for side, iv in at_end.items():
        for (a, b) in iv:
            for (c, e) in iv:
                if a < c < b < e:
                    raise ValueError(f"links {a}-{b} and {c}-{e} cross at the {side} end")
    return rows, plan, at_end


def depth(iv, a, b):
    """Nesting depth of the link a..b among the links of one end (0: adjacent units)."""
    if b - a <= 1:
        return 0
    inside = [(c, e) for (c, e) in iv if a <= c and e <= b and (c, e) != (a, b)]
    return 1 + max([depth(iv, c, e) for (c, e) in inside] + [0])


def draw_bank(d, order, strings, x0, y_top):
    """Places the rsil units along x (x0 .. x0 + 70) from y_top down, draws the Metal1 links,
    and returns per string its link wires and its two terminals (net, x, y, end, row)."""
    rows, plan, at_end = link_plan(order, strings)
    yc = [y_top - k * RES_PITCH for k in range(len(order))]      # body centre lines
    for k, name in enumerate(order):
        if name == "dummy":
            # a bare poly strip of the unit's size: no device for LVS, the same neighbour for litho
            d.rect(GATPOLY, x0, yc[k] - 0.5, x0 + 70.0, yc[k] + 0.5)
        else:
            d.place_rsil(x0, yc[k] + 0.5)
    inner = {"L": x0 - 0.07, "R": x0 + 70.07}                       # contact edge at the body
    sign = {"L": -1, "R": 1}
    out = {}
    for name, links in plan.items():
        drawn = []
        for side, a, b in links:
            xi, sg, segs = inner[side], sign[side], []
            lev = depth(at_end[side], a, b)
            if lev == 0:
                d.rect(M1, xi, yc[b] - 0.48, xi + sg * ADJ_W, yc[a] + 0.48)
                segs.append(("M1", yc[a] - yc[b], ADJ_W))
            else:
                lane = xi + sg * (ADJ_W + 0.4 + BRACKET_W / 2 + (lev - 1) * LANE)
                for yy in (yc[a], yc[b]):
                    d.rect(M1, xi, yy - STUB_H / 2, lane + sg * BRACKET_W / 2, yy + STUB_H / 2)
                    segs.append(("M1", abs(lane - xi), STUB_H))
                d.rect(M1, lane - BRACKET_W / 2, yc[b] - STUB_H / 2, lane + BRACKET_W / 2,
                       yc[a] + STUB_H / 2)
                segs.append(("M1", yc[a] - yc[b], BRACKET_W))
            drawn.append(segs)
        r = rows[name]
        first = links[0][0] if links else "R"
        last = links[-1][0] if links else "R"
        start = "R" if first == "L" else "L"
        stop = "R" if last == "L" else "L"
        nets = strings[name]["nets"]
        out[name] = {"links": drawn, "units": len(r),
                     "terms": [(nets[0], inner[start], yc[r[0]], start, r[0]),
                               (nets[1], inner[stop], yc[r[-1]], stop, r[-1])]}
    return out, rows, yc, inner


def bank_reach(at_end):
    """How far the links reach out from the contacts at each end."""
    reach = {}
    for side, iv in at_end.items():
        lev = max([depth(iv, a, b) for a, b in iv] + [0])
        reach[side] = ADJ_W if lev == 0 else ADJ_W + 0.4 + BRACKET_W + (lev - 1) * LANE
    return reach


def stack(d, box, top):
    """Metal1 up to `top` over one rectangle (x0, y0, x1, y1), full via arrays between them;
    returns the vias as (name, count) in series."""
    vias = []
    for k in range(ORDER.index(top) + 1):
        d.rect(METAL[ORDER[k]], *box)
    for k in range(ORDER.index(top)):
        vias.append((f"V{k + 1}", d.vias(ORDER[k], *box)))
    return vias


def top_vias(d, box):
    """TopVia1 array over an overlap of Metal5 and TopMetal1 drawn elsewhere."""
    return ("TV1", d.vias("M5", *box, **TOP_VIA))


def spine_span(tracks, net):
    """y extent of a net's Metal3 tracks, which its spine spans."""
    ys = [(t[4], t[5]) for t in tracks if t[1] == net]
    if not ys:
        raise ValueError(f"no track of {net}")
    return min(y for y, _ in ys), max(y for _, y in ys)


def landing(d, x_spine, y0, y1, x_far, width=SPINE_W):
    """Metal5 strip over a spine from y0 to y1, widened out to x_far, with Via4 onto the spine
    (`width` wide there); returns the strip's box and the Via4 count."""
    box = (min(x_far, x_spine - width / 2 - 0.2), y0, max(x_far, x_spine + width / 2 + 0.2), y1)
    d.rect(M5, *box)
    return box, d.vias("M4", x_spine - width / 2, y0, x_spine + width / 2, y1)


def widen_spine(d, x_spine, y0, y1):
    """A spine drawn LAND_W wide over y0..y1, where its lead lands."""
    d.rect(M4, x_spine - LAND_W / 2, y0, x_spine + LAND_W / 2, y1)


def read_unit(path):
    """The rsil unit that the PCell drew (the cell with the PCell's 'rsil r=' label), and its
    resistance at typical from that label."""
    lib = gdstk.read_gds(path)
    for cell in lib.cells:
        for lab in cell.labels:
            m = re.fullmatch(r"rsil r=([0-9.]+)", lab.text)
            if m:
                cell.name = "rsil"
                return cell, float(m.group(1))
    raise SystemExit(f"draw.py: no rsil unit with an 'rsil r=' label in {path}")


def figure(name, value):
    print(f"{name} = {value:.6g}")
def quad_pattern(kind, phase):
    """One quad row: 2 dummies, 32 units alternating the row's two transistors, 2 dummies."""
    if kind == "A":     # emitters on YCA: Q1 (C=OP, B=DA), Q2 (C=ON, B=DB)
        pair = [unit("q", "OP", "DA", "YCA"), unit("q", "ON", "DB", "YCA")]
        names = ["Q1", "Q2"]
    else:               # emitters on YCB: Q3 (C=OP, B=DB), Q4 (C=ON, B=DA)
        pair = [unit("q", "OP", "DB", "YCB"), unit("q", "ON", "DA", "YCB")]
        names = ["Q3", "Q4"]
    units = [DUMMY, DUMMY]
    for k in range(32):
        i = (k + phase) % 2
        units.append(dict(pair[i], name=names[i]))
    return units + [DUMMY, DUMMY]


def pair_row(side_a, side_b, pad, phase):
    """A row of an input pair: eight units alternating between the sides (name, c, b, e), `pad`
    dummies at each end."""
    a, b = (dict(unit("q", c, bb, e), name=n) for n, c, bb, e in (side_a, side_b))
    units = [DUMMY] * pad + [(a, b)[(k + phase) % 2] for k in range(8)] + [DUMMY] * pad
    return {"units": units, "e": [side_a[3], side_b[3]], "up": [side_a[1], side_b[1]],
            "down": [side_a[2], side_b[2]], "up_bands": [(1.45, 2.35), (2.65, 3.55)]}


def core_rows():
    """tq_core, bottom to top: a dummy row, ten quad rows, the diode row, two Y-pair rows, the
    second diode row, ten quad rows, a dummy row."""
    seq = "ABBAABBAAB" + "BAABBAABBA"       # mirror-symmetric: each kind's rows centre on the array
    count = {"A": 0, "B": 0}
    quads = []
    for k, kind in enumerate(seq):
        phase = count[kind] % 2              # alternate which transistor comes first
        count[kind] += 1
        # OP/ON and DA/DB tracks an empty band apart (less coupling between the two sides), and
        # swapped from row to row so that both sides see the same neighbours
        up, down = (["OP", "ON"], ["DA", "DB"]) if k % 2 == 0 else (["ON", "OP"], ["DB", "DA"])
        quads.append({"units": quad_pattern(kind, phase), "e": ["YCA" if kind == "A" else "YCB"],
                      "up": up, "down": down,
                      "up_bands": [(1.45, 1.95), (3.05, 3.55)],
                      "down_bands": [(-1.95, -1.45), (-3.3, -2.8)]})

    def diode_row(phase, clamp_net):
        d1 = dict(unit("cb", "VD", "VD", "DA"), name="D1")
        d2 = dict(unit("cb", "VD", "VD", "DB"), name="D2")
        cla = dict(unit("cb", clamp_net, clamp_net, "DA"), name="CL")
        clb = dict(unit("cb", clamp_net, clamp_net, "DB"), name="CL")
        units = [DUMMY, cla] + [(d1, d2)[(k + phase) % 2] for k in range(32)] + [clb, DUMMY]
        return {"units": units, "e": ["DA", "DB"], "up": ["VD", clamp_net],
                "up_bands": [(1.45, 2.45), (2.75, 3.55)]}

    def y_row(phase):
        return pair_row(("YA", "YCA", "Y1", "YEA"), ("YB", "YCB", "Y2", "YEB"), 14, phase)

    dummy_row = {"units": [DUMMY] * 36}
    return ([dummy_row] + quads[:10] + [diode_row(0, "YCA"), y_row(0), y_row(1),
                                        diode_row(1, "YCB")] + quads[10:] + [dummy_row])


def xgm_rows():
    """tq_xgm: a dummy row, two rows of the X pair (alternating, the second row flipped), a dummy
    row."""
    def x_row(phase):
        return pair_row(("QA", "XCA", "X1", "XEA"), ("QB", "XCB", "X2", "XEB"), 2, phase)
    dummy_row = {"units": [DUMMY] * 12}
    return [dummy_row, x_row(0), x_row(1), dummy_row]


def spine_x(xc, pairs, middle=None):
    out = {}
    if middle:
        out[middle] = xc
    for k, (a, b) in enumerate(pairs):
        out[a], out[b] = xc - 2.0 * (k + 1), xc + 2.0 * (k + 1)
    return out


def centroid_spread(placed, names):
    """Largest distance (um) between the centroids of the named units' groups."""
    cs = []
    for name in names:
        pts = [(x, y) for _, _, x, y, u in placed if u.get("name") == name]
        cs.append((sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)))
    return max(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5 for a in cs for b in cs)


def check_counts(placed, want):
    got = {}
    for _, _, _, _, u in placed:
        if u["kind"] != "dummy":
            got[u["name"]] = got.get(u["name"], 0) + 1
    if got != want:
        raise SystemExit(f"draw.py: unit counts {got} differ from the schematic's {want}")


def leg_ohm(links, lead_segs, lead_vias):
    return (sum(wires.path_ohm(s) for s in links)
            + wires.path_ohm(lead_segs, lead_vias))


def new_library():
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    src = gdstk.read_gds(PRIMITIVES)
    npn = [c for c in src.cells if c.name == "npn13G2"]
    if not npn:
        raise SystemExit(f"draw.py: no npn13G2 cell in {PRIMITIVES}")
    for c in npn[0].dependencies(True):
        lib.add(c)
    lib.add(npn[0])
    return lib, npn[0]


def add_unit(lib, unit_cell):
    for c in unit_cell.dependencies(True):
        lib.add(c)
    lib.add(unit_cell)


def place_bank(d, order, strings, xc, y_top):
    x0 = xc - 35.0
    result, rows, yc, inner = draw_bank(d, order, strings, x0, y_top)
    _, _, at_end = link_plan(order, strings)
    reach = bank_reach(at_end)
    return result, rows, yc, inner, reach


def build_xgm(lib, npn, rsil, ru):
    d = Drawing("tq_xgm", lib, npn, rsil)
    rows = xgm_rows()
    xc = 6 * PX
    spines = spine_x(xc, [("XEA", "XEB"), ("XCA", "XCB"), ("X1", "X2")])
    placed, tracks, width = draw_npn_rows(d, rows, spines, 0.0)
    check_counts(placed, {"QA": 8, "QB": 8})
    figure("x_pair_centroid_um", centroid_spread(placed, ["QA", "QB"]))
    y_centre = 1.5 * PY
    order = ["dummy"] + ["RX"] * 8 + ["dummy"]
    strings = {"RX": {"first": "R", "nets": ("XEA", "XEB")}}
    y_top = -PY + TIE_Y - 6.0
    res, brows, yc, inner, reach = place_bank(d, order, strings, xc, y_top)

    # leads: both ends of RX at the bank's left end, each on a wide pad stacked to Metal5 and
    # TopMetal1; XEA's TopMetal1 runs up over the array's left half, XEB's under the bank and up
    # the right half, and each lands on a Metal5 strip over its spine along the emitter tracks
    ta, tb = res["RX"]["terms"]
    xl, x_far = ta[1], ta[1] - PAD_W
    y_pad = -PY + TIE_Y - 0.2 - 0.77
    xa, xb = spines["XEA"], spines["XEB"]
    lo_a, hi_a = spine_span(tracks, "XEA")
    lo_b, hi_b = spine_span(tracks, "XEB")
    edge_a = xa + 0.7
    edge_b = edge_a + TM1_SPACE + 0.06
    if edge_b > xb - LAND_W / 2:
        raise SystemExit("draw.py: no room between the XEA and XEB TopMetal1 leads")

    widen_spine(d, xa, lo_a, hi_a)
    widen_spine(d, xb, lo_b, hi_b)
    pad_a = (x_far, ta[2] - 0.48, xl, y_pad)
    via_a = stack(d, pad_a, "M5")
    band_a = (x_far, pad_a[1], edge_a, hi_a + 1.0)
    d.rect(TM1, *band_a)
    via_a.append(top_vias(d, pad_a))
    strip_a, n4 = landing(d, xa, lo_a, hi_a, xa - 7.8, LAND_W)
    via_a += [top_vias(d, (strip_a[0], lo_a, edge_a, hi_a)), ("V4", n4)]
    seg_a = [("M1", NECK, 0.96),
             ("TM1", (lo_a + hi_a - pad_a[1] - pad_a[3]) / 2, PAD_W),
             ("TM1", (strip_a[0] + strip_a[2] - x_far - xl) / 2, band_a[3] - band_a[1]),
             ("M5", xa - (strip_a[0] + strip_a[2]) / 2, hi_a - lo_a)]

    pad_b = (x_far, tb[2] + 0.48 - (y_pad - pad_a[1]), xl, tb[2] + 0.48)
    via_b = stack(d, pad_b, "M5")
    under_b = (x_far, pad_b[1] - 12.0, edge_b + BAND_W, pad_b[3])
    band_b = (edge_b, pad_b[1], edge_b + BAND_W, hi_b + 1.0)
    d.rect(TM1, *under_b)
    d.rect(TM1, *band_b)
    via_b.append(top_vias(d, pad_b))
    strip_b, n4 = landing(d, xb, lo_b, hi_b, xb + 7.8, LAND_W)
    via_b += [top_vias(d, (max(edge_b, strip_b[0]), lo_b, strip_b[2], hi_b)), ("V4", n4)]
    seg_b = [("M1", NECK, 0.96),
             ("TM1", edge_b + BAND_W / 2 - (x_far + xl) / 2, under_b[3] - under_b[1]),
             ("TM1", (lo_b + hi_b - under_b[1] - under_b[3]) / 2, BAND_W),
             ("M5", (edge_b + strip_b[2]) / 2 - xb, hi_b - lo_b)]

    for net, x in spines.items():
        d.label(net, "M4", x, y_centre)
    d.label("VSS", "M1", -1.6, -PY + TIE_Y + 1.5)
    links = sum(wires.path_ohm(s) for s in res["RX"]["links"])
    string = ru * res["RX"]["units"]
    figure("rx_link_ohm", links)
    figure("rx_link_pct", 100 * links / string)
    figure("rx_lead_ohm", wires.path_ohm(seg_a, via_a) + wires.path_ohm(seg_b, via_b))
    figure("rx_lead_pct", wires.lead_pct([(seg_a, via_a), (seg_b, via_b)], string))
    figure("rx_lead_diff_ohm", abs(wires.path_ohm(seg_a, via_a) - wires.path_ohm(seg_b, via_b)))
    return d


def build_core(lib, npn, rsil, ru, beta=700.0, i_quad=0.51e-3 / 320):
    d = Drawing("tq_core", lib, npn, rsil)
    rows = core_rows()
    xc = 18 * PX
    spines = spine_x(xc, [("DA", "DB"), ("YEA", "YEB"), ("YCA", "YCB"), ("OP", "ON"),
                          ("Y1", "Y2")], middle="VD")
    placed, tracks, width = draw_npn_rows(d, rows, spines, 0.0)
    check_counts(placed, {"Q1": 160, "Q2": 160, "Q3": 160, "Q4": 160, "D1": 32, "D2": 32,
                          "CL": 4, "YA": 8, "YB": 8})
    figure("quad_centroid_um", centroid_spread(placed, ["Q1", "Q2", "Q3", "Q4"]))
    figure("diode_centroid_um", centroid_spread(placed, ["D1", "D2"]))
    figure("y_pair_centroid_um", centroid_spread(placed, ["YA", "YB"]))
    y_centre = 12.5 * PY
    order = ["dummy", "RY", "RY", "RLA", "RLB", "RLB", "RLA", "RLA", "RLB", "RY", "RY", "dummy"]
    strings = {"RY": {"first": "R", "nets": ("YEA", "YEB")},
               "RLA": {"first": "R", "nets": ("VDD", "OP")},
               "RLB": {"first": "R", "nets": ("VDD", "ON")}}
    y_top = -PY + TIE_Y - 6.0
    res, brows, yc, inner, reach = place_bank(d, order, strings, xc, y_top)

    # load legs (RL): VDD joined at the left end
    ra, rb = res["RLA"]["terms"], res["RLB"]["terms"]
    if not (ra[0][3] == rb[0][3] == "L" and abs(ra[0][4] - rb[0][4]) == 1):
        raise SystemExit("draw.py: the load legs' VDD ends must be adjacent at the left end")
    x_out_l = inner["L"] - reach["L"] - 2.0
    xi = inner["L"]
    y0, y1 = sorted((yc[ra[0][4]], yc[rb[0][4]]))
    d.rect(M1, xi - ADJ_W, y0 - 0.48, xi, y1 + 0.48)
    d.rect(M2, x_out_l - 0.8, (y0 + y1) / 2 - 0.75, xi, (y0 + y1) / 2 + 0.75)
    d.rect(M2, xi - ADJ_W, y0 - 0.48, xi, y1 + 0.48)
    d.vias("M1", xi - ADJ_W, y0 - 0.48, xi, y1 + 0.48)
    d.label("VDD", "M2", x_out_l, (y0 + y1) / 2)

    # Leads, four TopMetal1 bands side by side over the array (YEA, OP, ON, YEB from the left),
    # landing near the centre rows. YEA and YEB land on Metal5 arms along the Y pair's emitter
    # tracks; OP and ON land on Metal5 strips over their spines above and below those arms. The
    # bands cross once: YEB runs under the bank and the OP and ON pads.
    ta, tb = res["RY"]["terms"]
    xl, xr = inner["L"], inner["R"]
    y_pad = -PY + TIE_Y - 0.2 - 0.77
    lo_a, hi_a = spine_span(tracks, "YEA")
    lo_b, hi_b = spine_span(tracks, "YEB")
    arm_lo, arm_hi = min(lo_a, lo_b) - 0.5, max(hi_a, hi_b) + 0.5
    arm_w = BAND_W
    x_col = spines["Y1"] - SPINE_W / 2 - 1.4     # Metal5 arms end short of the spine column
    x_op = x_col - BAND_W                        # left edge of OP's band
    x_yea = x_op - TM1_SPACE - 0.36 - BAND_W     # left edge of YEA's band

    def mirror(x):
        return 2 * xc - x

    # YEA: pad over the top string end, Metal5 out to its band, TopMetal1 up, Metal5 arm across
    pad_ya = (xl - PAD_W, ta[2] - 0.48, xl, y_pad)
    via_ya = stack(d, pad_ya, "M5")
    # the run reaches under the band's whole width, so every TopVia1 of its array sits on Metal5
    run_ya = (x_yea + 1.0, y_pad - 20.4, max(pad_ya[0], x_yea + BAND_W), y_pad)
    d.rect(M5, *run_ya)
    band_ya = (x_yea, run_ya[1], x_yea + BAND_W, arm_hi + 0.5)
    d.rect(TM1, *band_ya)
    via_ya.append(top_vias(d, (band_ya[0] + 1.0, run_ya[1], band_ya[2], run_ya[3])))
    wide_ya = (x_yea + 1.0, arm_hi - arm_w, x_col, arm_hi)
    d.rect(M5, *wide_ya)
    via_ya.append(top_vias(d, (band_ya[0] + 1.0, wide_ya[1], band_ya[2], wide_ya[3])))
    narrow_ya = (x_col, arm_lo, spines["YEA"] + LAND_W / 2 + 0.06, arm_hi)
    d.rect(M5, *narrow_ya)
    widen_spine(d, spines["YEA"], lo_a, hi_a)
    via_ya.append(("V4", d.vias("M4", spines["YEA"] - LAND_W / 2, lo_a,
                                spines["YEA"] + LAND_W / 2, hi_a)))
    seg_ya = [("M1", NECK, 0.96),
              ("M5", max(0.0, (pad_ya[0] + pad_ya[2]) / 2 - band_ya[2]), pad_ya[3] - pad_ya[1]),
              ("TM1", (wide_ya[1] + wide_ya[3] - run_ya[1] - run_ya[3]) / 2, BAND_W),
              ("M5", x_col - (band_ya[0] + band_ya[2]) / 2, arm_w),
              ("M5", spines["YEA"] - x_col, arm_hi - arm_lo)]

    # OP: pad right of the bank's right end, TopMetal1 over the bank and up its band
    neck_op = (xr, ra[1][2] - 0.48, xr + reach["R"] + 0.33, ra[1][2] + 0.88)
    d.rect(M1, *neck_op)
    pad_op = (neck_op[2], neck_op[1], neck_op[2] + 5.8, y_pad - 4.9)
    via_op = stack(d, pad_op, "M5")
    over_op = (x_op, pad_op[1], pad_op[2] + 0.4, y_pad - 0.4)
    band_op = (x_op, over_op[1], x_op + BAND_W, arm_hi + 12.0)
    d.rect(TM1, *over_op)
    d.rect(TM1, *band_op)
    via_op.append(top_vias(d, pad_op))
    x_strip = x_col + 0.8
    strips_op = [(arm_lo - 0.62 - STRIP_L, arm_lo - 0.62), (arm_hi + 0.62, arm_hi + 0.62 + STRIP_L)]
    cover_op = (x_op, strips_op[0][0] - 0.5, spines["OP"] + SPINE_W / 2 + 1.0, strips_op[1][1] + 0.5)
    d.rect(TM1, *cover_op)
    n_tv, n_v4 = 0, 0
    for y_0, y_1 in strips_op:
        box, n = landing(d, spines["OP"], y_0, y_1, x_strip)
        n_tv += d.vias("M5", *box, **TOP_VIA)
        n_v4 += n
    via_op += [("TV1", n_tv), ("V4", n_v4)]
    seg_op = [("M1", neck_op[2] - neck_op[0], neck_op[3] - neck_op[1]),
              ("TM1", (pad_op[0] + pad_op[2]) / 2 - (band_op[0] + band_op[2]) / 2,
               over_op[3] - over_op[1]),
              ("TM1", y_centre - (over_op[1] + over_op[3]) / 2, BAND_W),
              ("M5", spines["OP"] - (x_strip + spines["OP"]) / 2, 2 * STRIP_L)]

    # ON: pad under its string end, TopMetal1 beside the OP pad, then up its band (OP's mirror)
    neck_on = (xr, rb[1][2] - 0.48, xr + ADJ_W + 0.33, rb[1][2] + 0.48)
    d.rect(M1, *neck_on)
    pad_on = (neck_on[2], pad_op[1] - 0.84 - 16.45, neck_on[2] + 6.7, neck_on[3])
    via_on = stack(d, pad_on, "M5")
    x_rise = over_op[2] + TM1_SPACE + 10.0
    low_on = (pad_on[0], pad_on[1] - 5.0, x_rise, over_op[1] - TM1_SPACE)
    rise_on = (over_op[2] + TM1_SPACE, low_on[1], low_on[2], over_op[3] + TM1_SPACE)
    join_on = (mirror(x_op + BAND_W), rise_on[3], rise_on[2], rise_on[3] + 13.1)
    band_on = (mirror(x_op + BAND_W), rise_on[3], mirror(x_op), arm_hi + 12.0)
    cover_on = (spines["ON"] - SPINE_W / 2 - 1.0, cover_op[1], band_on[2], cover_op[3])
    for box in (low_on, rise_on, join_on, band_on, cover_on):
        d.rect(TM1, *box)
    via_on.append(top_vias(d, (pad_on[0], pad_on[1], pad_on[2], low_on[3])))
    n_tv, n_v4 = 0, 0
    for y_0, y_1 in strips_op:
        box, n = landing(d, spines["ON"], y_0, y_1, mirror(x_strip))
        n_tv += d.vias("M5", *box, **TOP_VIA)
        n_v4 += n
    via_on += [("TV1", n_tv), ("V4", n_v4)]
    seg_on = [("M1", neck_on[2] - neck_on[0], neck_on[3] - neck_on[1]),
              ("TM1", (rise_on[0] + rise_on[2] - pad_on[0] - pad_on[2]) / 2,
               low_on[3] - low_on[1]),
              ("TM1", rise_on[3] - (low_on[1] + low_on[3]) / 2, rise_on[2] - rise_on[0]),
              ("TM1", (rise_on[0] + rise_on[2] - band_on[0] - band_on[2]) / 2,
               join_on[3] - join_on[1]),
              ("TM1", y_centre - (join_on[1] + join_on[3]) / 2, BAND_W),
              ("M5", (mirror(x_strip) - spines["ON"]) / 2, 2 * STRIP_L)]

    # YEB: pad under the bottom string end, TopMetal1 down, under the bank and up its band
    pad_yb = (xl - PAD_W, tb[2] + 0.48 - (y_pad - pad_ya[1]), xl, tb[2] + 0.48)
    via_yb = stack(d, pad_yb, "M5")
    x_yeb = max(mirror(x_yea + BAND_W), x_rise + TM1_SPACE + 0.06)
    drop_yb = (pad_yb[2] - BAND_W, low_on[1] - 25.0, pad_yb[2], pad_yb[3])
    under_yb = (drop_yb[0], drop_yb[1], x_yeb + BAND_W, low_on[1] - 2.0)
    band_yb = (x_yeb, under_yb[1], x_yeb + BAND_W, arm_hi + 0.5)
    for box in (drop_yb, under_yb, band_yb):
        d.rect(TM1, *box)
    via_yb.append(top_vias(d, pad_yb))
    wide_yb = (mirror(x_col), arm_hi - arm_w, x_yeb + BAND_W - 1.0, arm_hi)
    d.rect(M5, *wide_yb)
    via_yb.append(top_vias(d, (band_yb[0], wide_yb[1], band_yb[2] - 1.0, wide_yb[3])))
    narrow_yb = (spines["YEB"] - LAND_W / 2 - 0.06, arm_lo, mirror(x_col), arm_hi)
    d.rect(M5, *narrow_yb)
    widen_spine(d, spines["YEB"], lo_b, hi_b)
    via_yb.append(("V4", d.vias("M4", spines["YEB"] - LAND_W / 2, lo_b,
                                spines["YEB"] + LAND_W / 2, hi_b)))
    seg_yb = [("M1", NECK, 0.96),
              ("TM1", (pad_yb[1] + pad_yb[3]) / 2 - (under_yb[1] + under_yb[3]) / 2,
               drop_yb[2] - drop_yb[0]),
              ("TM1", (band_yb[0] + band_yb[2]) / 2 - (drop_yb[0] + drop_yb[2]) / 2,
               under_yb[3] - under_yb[1]),
              ("TM1", (wide_yb[1] + wide_yb[3] - under_yb[1] - under_yb[3]) / 2, BAND_W),
              ("M5", (band_yb[0] + band_yb[2]) / 2 - mirror(x_col), arm_w),
              ("M5", mirror(x_col) - spines["YEB"], arm_hi - arm_lo)]

    r_ya, r_yb = wires.path_ohm(seg_ya, via_ya), wires.path_ohm(seg_yb, via_yb)
    leg_a = leg_ohm(res["RLA"]["links"], seg_op, via_op)
    leg_b = leg_ohm(res["RLB"]["links"], seg_on, via_on)

    for net, x in spines.items():
        d.label(net, "M4", x, y_centre)
    d.label("VSS", "M1", -1.6, -PY + TIE_Y + 1.5)

    for name, key in (("RY", "ry"), ("RLA", "rla"), ("RLB", "rlb")):
        links = sum(wires.path_ohm(s) for s in res[name]["links"])
        figure(f"{key}_link_ohm", links)
        figure(f"{key}_link_pct", 100 * links / (ru * res[name]["units"]))
    figure("ry_lead_ohm", r_ya + r_yb)
    figure("ry_lead_pct", wires.lead_pct([(seg_ya, via_ya), (seg_yb, via_yb)],
                                         ru * res["RY"]["units"]))
    # each load leg's lead, from the string's end to the spine (the VDD join is common to both)
    figure("rl_lead_pct", max(wires.lead_pct([(seg_op, via_op)], ru * res["RLA"]["units"]),
                              wires.lead_pct([(seg_on, via_on)], ru * res["RLB"]["units"])))
    figure("ry_lead_diff_ohm", abs(r_ya - r_yb))
    figure("rl_leg_ohm", leg_a)
    figure("rl_leg_diff_ohm", abs(leg_a - leg_b))

    # feed drops of the quad: emitter tracks and spines, base tracks and spines
    track_w = {}
    for ri, net, lo, hi, y0, y1 in tracks:
        track_w[(ri, net)] = ((y0 + y1) / 2, wires.SHEET_OHM["M3"] / (y1 - y0), spines[net])
    # each spine is fed where its source sits: YCA/YCB at the Y-pair rows, DA/DB at the diode
    # rows (the mean of the two rows' tracks); the equal via drops of every unit are left out
    feed = {}
    for net, rows_at in (("YCA", (12, 13)), ("YCB", (12, 13)), ("DA", (11, 14)),
                         ("DB", (11, 14))):
        ys = [track_w[(r, net)][0] for r in rows_at]
        feed[net] = (wires.SHEET_OHM["M4"] / SPINE_W, sum(ys) / len(ys))
    units = []
    for ri, si, x, y, u in placed:
        if u.get("name") in ("Q1", "Q2", "Q3", "Q4"):
            units.append({"side": "OP" if u["C"] == "OP" else "ON", "row": ri, "x": x,
                          "i": i_quad, "e": u["E"], "b": u["B"], "beta": beta})
    skew = wires.vbe_skew(units, track_w, feed)
    figure("feed_drop_diff_uv", abs(skew) * 1e6)
    return d


def count_devices(cell):
    """npn13G2 and rsil units placed in a drawn cell (dummy poly strips are no units)."""
    n = {"npn13G2": 0, "rsil": 0}
    for ref in cell.references:
        if ref.cell.name in n:
            n[ref.cell.name] += 1
    return n


def netlist_devices(path, name):
    """npn13G2 and rsil instances of subcircuit `name` in a SPICE netlist."""
    n = {"npn13G2": 0, "rsil": 0}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == name.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            if "npn13g2" in words:
                n["npn13G2"] += 1
            elif "rsil" in words:
                n["rsil"] += 1
    if not inside and n == {"npn13G2": 0, "rsil": 0}:
        raise SystemExit(f"draw.py: no subcircuit {name} with devices in {path}")
    return n


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--unit", default="build/gds/rsil_unit.gds")
    ap.add_argument("--only", choices=["tq_xgm", "tq_core"])
    ap.add_argument("--netlist", help="the extracted netlist that is simulated: its npn13G2 and "
                    "rsil count must be the drawing's")
    ap.add_argument("--same", help="a GDS that must equal the one drawn now, byte for byte")
    args = ap.parse_args()
    if not Path(args.unit).is_file():
        raise SystemExit(f"draw.py: {args.unit} is missing (make layout runs the PCell first)")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name, build in (("tq_xgm", build_xgm), ("tq_core", build_core)):
        if args.only and args.only != name:
            continue
        lib, npn = new_library()
        rsil, ru = read_unit(args.unit)
        add_unit(lib, rsil)
        print(f"{name}:")
        d = build(lib, npn, rsil, ru)
        out = Path(args.out) / f"{name}.gds"
        lib.write_gds(str(out), timestamp=STAMP)
        if args.netlist:
            drawn, extracted = count_devices(d.cell), netlist_devices(args.netlist, name)
            if drawn != extracted:
                raise SystemExit(f"draw.py: {name} drawn with {drawn}, the netlist has {extracted}")
        if args.same and Path(args.same).read_bytes() != out.read_bytes():
            raise SystemExit(f"draw.py: {args.same} is not the drawing measured here (make layout)")
        (x0, y0), (x1, y1) = d.cell.bounding_box()
        figure(f"{name}_width_um", x1 - x0)
        figure(f"{name}_height_um", y1 - y0)


if __name__ == "__main__":
    main()
