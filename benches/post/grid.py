"""Post script of benches/grid.sp and benches/headroom.sp: worst VCE and VBC of every npn13G2.

Arguments: the deck's raw file and its number of points (default grid.raw, 85: the 9 by 9 grid and
the walk to its first row; benches/headroom.sp writes headroom.raw, 37 points). Every npn13G2
instance under the DUT is read, found from the deck that ran (meas.netlist); a group is a block's
devices on the same three nets. Rules (architecture, headroom and breakdown): VCE <= 1.4 V,
VBC <= +0.3 V, reverse VBE <= 1.0 V (the power-up clamps sit reverse-biased by a quad VBE).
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
    name, count = (sys.argv[1], int(sys.argv[2])) if len(sys.argv) == 3 else ("grid.raw", 85)
    points = len(next(iter(read_raw(run / name).values())))
    if points != count:
        raise MeasError(f"{name}: {points} points where the sweep has {count}")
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
