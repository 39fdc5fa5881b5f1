"""Worst VCE, VBC and reverse VBE of every npn13G2 group, from grid.raw or headroom.raw.

usage: grid.py RAW (NPOINTS | --until T)

A group is a block's devices on the same three nets, found from the deck that ran.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.netlist import npn_report, read_raw  # noqa: E402
from meas.tqmeas import MeasError  # noqa: E402

# the quad: the core's devices from OP or ON to YCA or YCB; its least current (0.3 uA a unit)
# reaches 0.1 % avalanche at a lower VCE than any other device (benches/avalanche.sp)
QUAD = re.compile(r"^xcore_o[pn]_d[ab]_yc[ab]$")


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    args = sys.argv[1:] or ["grid.raw", "--until", "1700e-6"]
    name = args[0]
    vectors = read_raw(run / name)
    if len(args) == 3 and args[1] == "--until":
        until = float(args[2])
        if "time" not in vectors or vectors["time"][-1] < until * (1 - 1e-9):
            end = vectors["time"][-1] if "time" in vectors else None
            raise MeasError(f"{name}: the transient ends at {end} s, not at {until} s")
    elif len(args) == 2:
        points = len(next(iter(vectors.values())))
        if points != int(args[1]):
            raise MeasError(f"{name}: {points} points where the sweep has {args[1]}")
    else:
        raise MeasError(f"arguments {args}: expected NAME POINTS or NAME --until SECONDS")
    devices, groups = npn_report(run, [name])
    for grp, (vce, vce_min, vbc, veb) in sorted(groups.items()):
        print(f"vce_max_{grp}_v = {vce:.3f}")
        print(f"vce_min_{grp}_v = {vce_min:.3f}")
        print(f"vbc_max_{grp}_v = {vbc:.3f}")
        print(f"vbe_rev_{grp}_v = {veb:.3f}")
    quad = [g[0] for name, g in groups.items() if QUAD.match(name)]
    if len(quad) != 4:
        raise MeasError(f"{len(quad)} quad groups found where the core has 4")
    print(f"vce_max_quad_v = {max(quad):.3f}")
    print(f"npn_count = {len(devices)}")
    print(f"vce_max_v = {max(g[0] for g in groups.values()):.3f}")
    print(f"vbc_max_v = {max(g[2] for g in groups.values()):.3f}")
    print(f"vbe_rev_max_v = {max(g[3] for g in groups.values()):.3f}")


try:
    main()
except (MeasError, KeyError, OSError, ValueError) as exc:
    sys.exit(f"grid: {exc}")
