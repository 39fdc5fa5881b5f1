"""Types out the small GDS files that tests/test_rules.py runs layout/rules.py on.

usage: python3 tests/cases/gen_rules_gds.py DIR   (the tests call write_all(DIR) at test time)

Each case is one top cell named after its file. Coordinates in um on the 1 nm grid. The files
are made at test time and not committed.
"""
import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
METAL1, METAL2, METAL5, TOPMETAL2 = (8, 0), (10, 0), (67, 0), (134, 0)
VIA1, TOPVIA1, TOPVIA2, TOPMETAL1 = (19, 0), (125, 0), (133, 0), (126, 0)
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def ptap(cell, x, y):
    """Substrate tie: 0.78 um Activ under pSD, as the kit's ptap1."""
    box(cell, ACTIV, x, y, x + 0.78, y + 0.78)
    box(cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)


def n_plus(cell, x, y, w=1.0, h=1.0):
    box(cell, ACTIV, x, y, x + w, y + h)


def latchup_at(gap):
    """N+ whose far edge lies `gap` um from the tie's near edge (tie edge at x = 0.78)."""
    def draw(cell):
        ptap(cell, 0.0, 0.0)
        n_plus(cell, 0.78 + gap - 1.0, 0.0, 1.0, 0.78)
    return draw


def pair(layer, width, space, run, other_width=0.2):
    """A wide line and a narrow neighbour `space` above it, parallel over `run`."""
    def draw(cell):
        box(cell, layer, 0.0, 0.0, run, width)
        box(cell, layer, 0.0, width + space, run, width + space + other_width)
    return draw


def clean(cell):
    ptap(cell, 0.0, 0.0)
    n_plus(cell, 3.0, 0.0)
    box(cell, NWELL, 10.0, -2.0, 16.0, 4.0)
    n_plus(cell, 12.0, 0.0)                  # ntap-like N+ inside NWell: not LU.b's
    box(cell, METAL1, 0.0, 0.0, 20.0, 2.0)
    box(cell, METAL1, 0.0, 2.22, 20.0, 2.42)  # exactly the 0.22 um limit
    box(cell, METAL2, 0.0, 0.0, 20.0, 2.0)
    box(cell, METAL2, 0.0, 2.24, 20.0, 2.44)
    box(cell, TOPMETAL2, 0.0, 10.0, 60.0, 16.0)
    box(cell, TOPMETAL2, 0.0, 21.0, 60.0, 23.0)
    box(cell, VIA1, 1.0, 0.5, 1.2, 0.7)          # Via1 inside the Metal1 and Metal2 lines
    box(cell, METAL5, 30.0, 30.0, 32.0, 32.0)    # TopVia1 with its edges on both metals' edges
    box(cell, TOPMETAL1, 30.0, 30.0, 32.0, 32.0)
    box(cell, TOPVIA1, 30.0, 30.0, 30.42, 30.42)


def via1_at(dx, dy=0.0):
    """A 0.2 um Via1 under a Metal1 and Metal2 square (0..1 um), moved dx, dy from its centre."""
    def draw(cell):
        box(cell, METAL1, 0.0, 0.0, 1.0, 1.0)
        box(cell, METAL2, 0.0, 0.0, 1.0, 1.0)
        box(cell, VIA1, 0.4 + dx, 0.4 + dy, 0.6 + dx, 0.6 + dy)
    return draw


def topvia1_beside_metal5(cell):
    """An array of 0.42 um TopVia1 under one TopMetal1 band whose Metal5 ends short of the array."""
    box(cell, TOPMETAL1, 0.0, 0.0, 6.0, 2.0)
    box(cell, METAL5, 0.0, 0.0, 2.0, 2.0)
    for x in (0.5, 1.34, 2.18, 3.02):            # the third and fourth lie wholly beside Metal5
        box(cell, TOPVIA1, x, 0.5, x + 0.42, 0.92)


def vias_beside_metal2(*outs):
    """0.2 um Via1, one a row 5 um apart in the given order, each inside its Metal1 and beside its
    Metal2 (which ends at x = 1 um) by the given um: 0.1 puts half of a via outside."""
    def draw(cell):
        for y, out in zip((0.0, 5.0, 10.0), outs):
            box(cell, METAL1, 0.0, y, 2.0, y + 1.0)
            box(cell, METAL2, 0.0, y, 1.0, y + 1.0)
            box(cell, VIA1, 1.0 - 0.2 + out, y + 0.4, 1.0 + out, y + 0.6)
    return draw


def topvia2_no_metal(cell):
    """A TopVia2 on TopMetal1 with no TopMetal2 drawn at all."""
    box(cell, TOPMETAL1, 0.0, 0.0, 3.0, 3.0)
    box(cell, TOPVIA2, 1.0, 1.0, 1.9, 1.9)


def m1_notch(cell):
    """One Metal1 shape: a wide bar and a narrow arm 0.20 um above it (a notch, not two shapes)."""
    box(cell, METAL1, 0.0, 0.0, 5.0, 1.0)
    box(cell, METAL1, 0.0, 0.0, 0.2, 1.4)
    box(cell, METAL1, 0.0, 1.2, 5.0, 1.4)


def m1_ring(cell):
    """A wide Metal1 ring (a polygon with a hole) beside a narrow line: the hole is no space."""
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((2, 2), (8, 8)), "not",
                         layer=8, datatype=0)
    cell.add(*ring)
    box(cell, METAL1, 0.0, 10.2, 10.0, 10.4)


def two_gaps(first, second):
    """Two wide Metal1 lines with narrow neighbours at unequal spaces, drawn in the given order."""
    def draw(cell):
        for y, space in ((0.0, first), (10.0, second)):
            box(cell, METAL1, 0.0, y, 2.0, y + 0.5)
            box(cell, METAL1, 0.0, y + 0.5 + space, 2.0, y + 0.7 + space)
    return draw


def two_far(first, second):
    """N+ right of one tie at `first` um and left of it at `second` um (far edges)."""
    def draw(cell):
        ptap(cell, 0.0, 0.0)
        n_plus(cell, 0.78 + first - 1.0, 0.0, 1.0, 0.78)
        n_plus(cell, -second, 0.0, 1.0, 0.78)
    return draw


def n_plus_in_wells(cell):
    """N+ 30 um from the tie, inside NWell and inside PWell:block: no part of LU.b."""
    ptap(cell, 0.0, 0.0)
    box(cell, NWELL, 28.0, -2.0, 34.0, 3.0)
    n_plus(cell, 30.0, 0.0)
    box(cell, PWELL_BLOCK, 28.0, 8.0, 34.0, 13.0)
    n_plus(cell, 30.0, 10.0)


def n_plus_under_psd(cell):
    """Activ under pSD or nSD:block 30 um off is no N+ for LU.b (only the tie's own Activ is p+)."""
    ptap(cell, 0.0, 0.0)
    box(cell, ACTIV, 30.0, 0.0, 31.0, 1.0)
    box(cell, PSD, 29.9, -0.1, 31.1, 1.1)
    box(cell, ACTIV, 30.0, 10.0, 31.0, 11.0)
    box(cell, NSD_BLOCK, 29.9, 9.9, 31.1, 11.1)


CASES = {
    "clean": clean,
    "lub_fail": latchup_at(25.0),
    "lub_inside": latchup_at(19.99),
    "lub_outside": latchup_at(20.01),
    "lub_no_tie": lambda cell: n_plus(cell, 0.0, 0.0),
    "lub_wells": n_plus_in_wells,
    "lub_psd": n_plus_under_psd,
    "lub_order_a": two_far(25.0, 31.0),
    "lub_order_b": two_far(31.0, 25.0),
    "m1_order_a": two_gaps(0.18, 0.20),
    "m1_order_b": two_gaps(0.20, 0.18),
    "m1_fail": pair(METAL1, 0.5, 0.18, 2.0),
    "m1_space_inside": pair(METAL1, 0.5, 0.22, 2.0),
    "m1_space_outside": pair(METAL1, 0.5, 0.219, 2.0),
    "m1_width_inside": pair(METAL1, 0.30, 0.18, 2.0),
    "m1_width_outside": pair(METAL1, 0.301, 0.18, 2.0),
    "m1_run_inside": pair(METAL1, 0.5, 0.18, 1.0),
    "m1_run_outside": pair(METAL1, 0.5, 0.18, 1.001),
    "m1_notch": m1_notch,
    "m1_ring": m1_ring,
    "m2_fail": pair(METAL2, 0.5, 0.20, 2.0),
    "m2_width_inside": pair(METAL2, 0.39, 0.20, 2.0),
    "m2_width_outside": pair(METAL2, 0.391, 0.20, 2.0),
    "m2_space_inside": pair(METAL2, 0.5, 0.24, 2.0),
    "m2_space_outside": pair(METAL2, 0.5, 0.239, 2.0),
    "m5_fail": pair(METAL5, 0.5, 0.20, 2.0),
    "long_fail": pair(METAL2, 12.0, 0.5, 12.0),
    "long_run_inside": pair(METAL2, 12.0, 0.5, 10.0),
    "long_width_inside": pair(METAL2, 10.0, 0.5, 12.0),
    "long_width_outside": pair(METAL2, 10.001, 0.5, 12.0),
    "long_space_inside": pair(METAL2, 12.0, 0.6, 12.0),
    "m1_long_fail": pair(METAL1, 12.0, 0.5, 12.0),
    "tm2_fail": pair(TOPMETAL2, 6.0, 3.0, 60.0, 2.0),
    "tm2_space_inside": pair(TOPMETAL2, 6.0, 5.0, 60.0, 2.0),
    "tm2_space_outside": pair(TOPMETAL2, 6.0, 4.999, 60.0, 2.0),
    "tm2_run_inside": pair(TOPMETAL2, 6.0, 3.0, 50.0, 2.0),
    "tm2_run_outside": pair(TOPMETAL2, 6.0, 3.0, 50.001, 2.0),
    "tm2_width_inside": pair(TOPMETAL2, 5.0, 3.0, 60.0, 2.0),
    "via_inside": via1_at(0.4),                 # right edge on the metals' edge
    "via_outside": via1_at(0.401),              # 1 nm over it
    "via_half": vias_beside_metal2(0.1),
    "tv1_beside": topvia1_beside_metal5,
    "via_order_a": vias_beside_metal2(0.05, 0.15),
    "via_order_b": vias_beside_metal2(0.15, 0.05),
    "tv2_no_metal": topvia2_no_metal,
}


def write(directory, name, draw):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    draw(cell)
    path = Path(directory) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def write_all(directory):
    return {name: write(directory, name, draw) for name, draw in CASES.items()}


def write_kit_npn(directory, pdk_root, far_n_plus=False):
    """The kit's npn13G2 cell with the kit's ptap1 beside it (and, if asked, an N+ strip 30 um off)."""
    kit = gdstk.read_gds(str(Path(pdk_root) / KIT_GDS), unit=1e-6)
    cells = {cell.name: cell for cell in kit.cells}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    name = "kit_npn_far" if far_n_plus else "kit_npn"
    top = library.new_cell(name)
    for needed in cells["npn13G2"].dependencies(True) + [cells["npn13G2"], cells["ptap1"]]:
        if needed.name not in [c.name for c in library.cells]:
            library.add(needed.copy(needed.name))
    placed = {cell.name: cell for cell in library.cells}
    top.add(gdstk.Reference(placed["npn13G2"], (0.0, 0.0)))
    top.add(gdstk.Reference(placed["ptap1"], (5.0, -0.39)))
    if far_n_plus:
        n_plus(top, 0.0, 40.0, 1.0, 0.3)
    path = Path(directory) / f"{name}.gds"
    library.write_gds(str(path))
    return path


if __name__ == "__main__":
    for name, path in write_all(sys.argv[1]).items():
        print(path)
