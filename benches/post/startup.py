"""Settling after each start of benches/startup.sp and after its supply dip, and every npn13G2
group's worst reverse VBE, VCE and forward VBC over the three starts and the dip.

The forward VBC is printed and not judged, because with the inputs present before VDD the pairs'
base-collector junctions conduct at under-voltage. The target must be the live state (OUT within
0.25 V of 0.5 V) or the run fails.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.netlist import npn_report  # noqa: E402
from meas.tqmeas import MeasError, read_columns, settle_time  # noqa: E402

NAMES = ["vdd", "out", "ivdd"]
# the forced-zero start's record holds the dip: VDD leaves its level at 40 us and is back at 52 us
DIP_START = 40e-6
DIP_END = 52e-6


def settle(d, out_op, idd_op, t_from):
    """Settling of OUT and of the supply current after t_from, within 1 % of the targets."""
    t = d[:, 0]
    col = {n: d[:, i + 1] for i, n in enumerate(NAMES)}
    ts_out = settle_time(t, col["out"], out_op, 0.01 * abs(out_op), t_from)
    ts_idd = settle_time(t, -1e3 * col["ivdd"], idd_op, 0.01 * abs(idd_op), t_from)
    return max(ts_out, ts_idd)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    log = (run / "run.log").read_text(errors="replace")
    m = re.search(r"^target\s+(\S+)\s+(\S+)\s+(\S+)", log, re.M)
    if not m:
        raise MeasError("no target line in run.log")
    out_op, idd_op, vlevel = (float(x) for x in m.groups())
    if abs(out_op - 0.5) > 0.25:
        raise MeasError(f"the operating point is not the live state: OUT = {out_op:.3f} V")
    worst = 0.0
    # VDD reaches its level at 6 us, 105 us and 10 ns (the ramps start at 5 us)
    for name, t_level in (("ramp1", 6e-6), ("ramp100", 105e-6), ("zero", 10e-9)):
        d = read_columns(run / f"startup_{name}.txt", len(NAMES))
        if name == "zero":
            if d[-1, 0] < DIP_END + 10e-6:
                raise MeasError(f"startup_zero.txt ends at {d[-1, 0] * 1e6:.3g} us, before the dip "
                                "has had 10 us")
            dip = d[d[:, 0] >= DIP_START]
            d = d[d[:, 0] < DIP_START]
            ts = settle(dip, out_op, idd_op, DIP_END)
            print(f"settle_dip_us = {ts * 1e6:.3f}")
            worst = max(worst, ts)
        ts = settle(d, out_op, idd_op, t_level)
        print(f"settle_{name}_us = {ts * 1e6:.3f}")
        worst = max(worst, ts)
    devices, npn = npn_report(run, ["startup_ramp1.raw", "startup_ramp100.raw", "startup_zero.raw"])
    for grp, (vce, _, vbc, veb) in sorted(npn.items()):
        print(f"vbe_rev_{grp}_v = {veb:.3f}")
        print(f"vce_max_{grp}_v = {vce:.3f}")
        print(f"vbc_max_{grp}_v = {vbc:.3f}")
    print(f"npn_count = {len(devices)}")
    print(f"vbe_rev_max_v = {max(g[3] for g in npn.values()):.3f}")
    print(f"vce_max_v = {max(g[0] for g in npn.values()):.3f}")
    print(f"vbc_max_v = {max(g[2] for g in npn.values()):.3f}")
    print(f"settle_us = {worst * 1e6:.3f}")


try:
    main()
except (MeasError, KeyError, OSError) as exc:
    sys.exit(f"startup: {exc}")
