#!/usr/bin/env python3
"""Types out the synthetic block records under tests/cases/model_blocks/ (the model fit's known
answer) and tests/cases/model_grid.txt from the parameters in KNOWN, each record as
benches/model/*.sp or model/bench.py write it. The pair equations are solved here by bisection,
apart from model/fit.py's own solver.

usage: python3 tests/cases/gen_model_cases.py
"""
import math
from pathlib import Path

import numpy as np

OUT = Path(__file__).resolve().parent / "model_blocks"
TEMP_C = 27.0
# n VT of the pairs: the kit's npn13G2 emission coefficient (1.018 at 27 C) times kT/q
VT = 1.018 * 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19
VDD = 3.3
KNOWN = {
    "ix": 410e-6, "iy": 1.02e-3, "beta": 780.0,
    "rx": 3900.0, "tx": 0.008, "vos_x": 1.0e-3,
    "ry": 1975.0, "ty": 0.004, "vos_y": -0.5e-3, "dq": 0.004,
    "fx": 2e-7, "fy": -1e-7, "i0": 3e-7,
    "gconv": 3580.0, "vout_off": -0.8e-3, "out_lo": 0.05, "out_hi": 2.78,
    "kvmid": 1.248, "vmid_off": 0.002, "fp_w": 30e6, "fp_y": 60e6,
}


def index(v, r_half_i, t, vos):
    lo, hi = -1 + 1e-15, 1 - 1e-15
    for _ in range(200):
        u = 0.5 * (lo + hi)
        drop = r_half_i * u
        f = drop * (1 - t * drop * drop) + 2 * VT * math.atanh(u) + vos - v
        lo, hi = (u, hi) if f < 0 else (lo, u)
    return 0.5 * (lo + hi)


def write(name, names, rows):
    lines = [" ".join(f"{n:<15}" for n in names)]
    lines += [" ".join(f"{v: .8e}" for v in row) for row in rows]
    (OUT / name).write_text("\n".join(lines) + "\n")


def main():
    k = KNOWN
    OUT.mkdir(exist_ok=True)
    vmid = k["kvmid"] * 1.2 + k["vmid_off"]
    write("bias.txt", ["vdd", "ix", "iy", "vmid", "vrefv", "ibase"],
          [[VDD, k["ix"], k["iy"], vmid, 1.2, k["ix"] / 2 / k["beta"]]])

    rows = []
    for xv in np.linspace(-0.6, 0.6, 49):
        x = index(xv, k["rx"] * k["ix"] / 2, k["tx"], k["vos_x"])
        rows.append([xv, 1.5 + xv / 2, 1.5 - xv / 2, k["ix"] / 2 * (1 + x), k["ix"] / 2 * (1 - x)])
    write("xgm.txt", ["v-sweep", "x1", "x2", "ia", "ib"], rows)

    rows = [[v, v, k["kvmid"] * v + k["vmid_off"], k["iy"] * v / 1.2] for v in np.linspace(1.1, 1.3, 5)]
    write("vmid.txt", ["v-sweep", "vrefv", "vmid", "iyv"], rows)

    rows = []
    for idv in np.arange(-300e-6, 300.1e-6, 10e-6):
        out = vmid + k["vout_off"] - k["gconv"] * 2 * idv
        out = min(max(out, k["out_lo"]), k["out_hi"])
        rows.append([idv, out, vmid, 2.49 - 1470 * idv, 2.49 + 1470 * idv])
    write("conv.txt", ["i-sweep", "out", "vmid", "op", "on"], rows)

    freq = 10 ** np.arange(4, 9.01, 0.1)
    write("conv_ac.txt", ["frequency", "gw"],
          [[f, 2 * k["gconv"] / math.hypot(1, f / k["fp_w"])] for f in freq])
    write("ypath_ac.txt", ["frequency", "gy"],
          [[f, 0.78 / math.hypot(1, f / k["fp_y"])] for f in freq])

    gq = (k["beta"] / (k["beta"] + 1)) ** 2
    grid = np.linspace(-0.5, 0.5, 9)
    points = [(0.0, -0.5), (-0.125, -0.5), (-0.25, -0.5), (-0.375, -0.5)]
    points += [(xv, yv) for yv in grid for xv in grid]
    rows = []
    for j, (xv, yv) in enumerate([points[0]] + points):
        t = 20e-6 * j
        xm = index(xv, k["rx"] * k["ix"] / 2, k["tx"], k["vos_x"]) * 0.998
        y = index(yv, k["ry"] * k["iy"] / 2, k["ty"], k["vos_y"])
        xq = math.tanh(math.atanh(xm) + k["dq"] * xm)
        dd = -gq * k["iy"] * xq * y - k["fx"] * xm - k["fy"] * y - k["i0"]
        rows.append([t, 1.5 + xv / 2, 1.5 - xv / 2, 1.5 + yv / 2, 1.5 - yv / 2,
                     57e-6 - dd / 2, 57e-6 + dd / 2, k["ix"] / 2 * (1 + xm), k["ix"] / 2 * (1 - xm),
                     k["iy"] / 2, k["iy"] / 2])
    write("core.txt", ["time", "x1", "x2", "y1", "y2", "iop", "ion", "ida", "idb", "iya", "iyb"], rows)

    # a whole-circuit grid record (benches/grid.sp's walk, W = 1.5 V + 4XY) at the 20 us times
    walk = [(0.0, -0.5), (-0.125, -0.5), (-0.25, -0.5), (-0.375, -0.5)]
    for i, yv in enumerate(grid):
        walk += [(xv, yv) for xv in (grid if i % 2 == 0 else grid[::-1])]
    rows = [[20e-6 * j, 1.5 + 4 * xv * yv, xv, yv] for j, (xv, yv) in enumerate([walk[0]] + walk)]
    write("../model_grid.txt", ["time", "w", "xdv", "ydv"], rows)


if __name__ == "__main__":
    main()
