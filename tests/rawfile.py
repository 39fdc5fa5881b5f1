"""Writers of small decks and ngspice binary raw files for the tests of meas.netlist and the posts."""
import numpy as np

# a DUT of two blocks: an X pair of two units a side and a core with a diode and a quad of one unit
# a transistor, its emitters on nets local to the core (yca, ycb) and its collectors both on OUT;
# the environment holds an npn that is not read
DECK = """* test deck
.include cells.spice
.subckt blk_top VDD VSS X1 X2 OUT
xgm X1 X2 xca xcb xe VSS blk_pair
xcore VDD xca xcb OUT OUT VSS blk_core
.ends blk_top
xenv a b 0 npn13G2 Nx=1
xdut vdd 0 x1 x2 out blk_top
.end
"""
CELLS = """* cells
.subckt blk_pair X1 X2 XCA XCB XE VSS
xqa1 XCA X1 XE VSS npn13G2 Nx=1
xqa2 XCA X1 XE VSS npn13G2 Nx=1
+ le=0.9u
xqb1 XCB X2 XE VSS npn13G2 Nx=1
xqb2 XCB X2 XE VSS npn13G2 Nx=1 ; a comment
.ends blk_pair
.subckt blk_core VDD DA DB OP ON VSS
xd1 DA DA yca VSS npn13G2 Nx=1
xq1 OP DA yca VSS npn13G2 Nx=1
xq2 ON DB yca VSS npn13G2 Nx=1
xq3 OP DB ycb VSS npn13G2 Nx=1
xq4 ON DA ycb VSS npn13G2 Nx=1
r1 VDD OP 1k
.ends blk_core
"""


def write_deck(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)


def write_raw(path, vectors: dict, scale="time"):
    """An ngspice binary raw file of real vectors, the first being the scale."""
    names = [scale] + [k for k in vectors if k != scale]
    data = np.column_stack([np.asarray(vectors[n], dtype="<f8") for n in names])
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + data.tobytes())
