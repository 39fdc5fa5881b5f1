"""doc/plot_powerup.py: the worst quad and Y-pair VCE of the 1 us ramp, a known answer each, the
worst taken from either side, and a missing record or node must fail."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tests.rawfile import write_deck, write_raw

ROOT = Path(__file__).resolve().parent.parent

# the DUT's top block holds a Y pair (bases on the DUT's Y1, Y2) and a quad of one unit a
# transistor on its own nets OP, ON, YCA and YCB, as tq_top does
DECK = """* test deck
.include cells.spice
.subckt blk_dut VDD VSS Y1 Y2
xtop VDD VSS Y1 Y2 blk_top
.ends blk_dut
xdut vdd 0 y1 y2 blk_dut
.end
"""
CELLS = """* cells
.subckt blk_top VDD VSS Y1 Y2
xya YCA Y1 ye VSS npn13G2 Nx=1
xyb YCB Y2 ye VSS npn13G2 Nx=1
xq1 OP DA YCA VSS npn13G2 Nx=1
xq2 ON DB YCA VSS npn13G2 Nx=1
xq3 OP DB YCB VSS npn13G2 Nx=1
xq4 ON DA YCB VSS npn13G2 Nx=1
.ends blk_top
"""
NETS = ["vdd", "xdut.xtop.xbias.su", "xdut.xtop.nby", "xdut.vd", "xdut.xtop.da", "xdut.xtop.op",
        "xdut.xtop.yca", "xdut.xtop.db"]


def record(folder, op=2.6, on=2.4, yca=1.2, ycb=1.0, drop=None):
    write_deck(folder, DECK, CELLS)
    t = np.linspace(0, 20e-6, 201)
    v = {"time": t, "v(y1)": np.full(t.size, 1.25), "v(y2)": np.full(t.size, 1.75),
         "v(xdut.xtop.op)": np.full(t.size, 2.0), "v(xdut.xtop.on)": np.full(t.size, 2.0),
         "v(xdut.xtop.yca)": np.full(t.size, 1.0), "v(xdut.xtop.ycb)": np.full(t.size, 1.0),
         "v(xdut.xtop.ye)": np.full(t.size, 0.5)}
    for n in NETS:
        v.setdefault(f"v({n})", np.full(t.size, 1.0))
    k = 100                                              # at 10 us, inside the plotted window
    v["v(xdut.xtop.op)"][k], v["v(xdut.xtop.on)"][k] = op, on
    v["v(xdut.xtop.yca)"][k + 1], v["v(xdut.xtop.ycb)"][k + 1] = yca, ycb
    if drop:
        del v[drop]
    write_raw(folder / "startup_ramp1.raw", v)


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plot_powerup.py"), str(folder),
                           str(folder / "p.png")], capture_output=True, text=True, cwd=ROOT,
                          timeout=120)


def figures(out):
    return {a.strip(): float(b) for a, _, b in (ln.partition(" = ") for ln in out.splitlines())}


def test_known_answer(tmp_path):
    record(tmp_path)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["quad_vce_max_v"] == pytest.approx(1.6, abs=1e-3)     # OP 2.6 V over YCA 1.0 V
    assert f["ypair_vce_max_v"] == pytest.approx(0.7, abs=1e-3)    # YCA 1.2 V over 0.5 V
    assert (tmp_path / "p.png").stat().st_size > 1000


def test_worst_from_either_side(tmp_path):
    record(tmp_path, op=2.4, on=2.7, yca=1.0, ycb=1.3)
    f = figures(run(tmp_path).stdout)
    assert f["quad_vce_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert f["ypair_vce_max_v"] == pytest.approx(0.8, abs=1e-3)


def test_missing_record_fails(tmp_path):
    write_deck(tmp_path, DECK, CELLS)
    r = run(tmp_path)
    assert r.returncode != 0 and "plot_powerup" in r.stderr


def test_missing_node_fails(tmp_path):
    record(tmp_path, drop="v(xdut.vd)")
    assert run(tmp_path).returncode != 0
