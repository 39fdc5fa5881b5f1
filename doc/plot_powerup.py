"""The 1 us VDD ramp of the start-up bench: supply, the bias generator's start-up line SU, bias and
core nodes, and the worst quad and Y-pair VCE at each time point, from one run folder of
`signoff sim ... startup`. The circuit has no power-up hold, so SU (high while the bias is dead)
stands where a hold line would be.

    python3 doc/plot_powerup.py RUN_FOLDER [doc/img/powerup.png] [--title TEXT]
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.netlist import node, npn_devices, npn_worst_per_point, read_deck, read_raw  # noqa: E402
from meas.tqmeas import MeasError  # noqa: E402

NODES = [("VDD", "vdd"), ("SU", "xdut.xtop.xbias.su"), ("NBY", "xdut.xtop.nby"),
         ("VD", "xdut.vd"), ("DA", "xdut.xtop.da"), ("OP", "xdut.xtop.op"),
         ("YCA", "xdut.xtop.yca")]
WINDOW_US = (4.5, 14.0)


def worst_vce(devices, vectors, keep):
    chosen = [d for d in devices if keep(d)]
    if not chosen:
        raise MeasError("no device of that kind in the deck")
    return npn_worst_per_point(chosen, vectors)[0]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run")
    ap.add_argument("png", nargs="?", default="doc/img/powerup.png")
    ap.add_argument("--title", default="")
    a = ap.parse_args()
    run = Path(a.run)
    subckts, top = read_deck(run / "run.sp")
    devices = npn_devices(subckts, top)
    v = read_raw(run / "startup_ramp1.raw")
    t = v["time"] * 1e6
    quad = worst_vce(devices, v, lambda d: d.c.endswith((".op", ".on")))
    ypair = worst_vce(devices, v, lambda d: d.c.endswith((".yca", ".ycb"))
                      and d.b in ("y1", "y2", "xdut.y1", "xdut.y2"))
    sel = (t >= WINDOW_US[0]) & (t <= WINDOW_US[1])

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 6), sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    for label, net in NODES:
        ax1.plot(t[sel], node(v, net)[sel], label=label, lw=1.2)
    ax1.set_ylabel("V")
    ax1.legend(ncol=4, fontsize=8, loc="lower right")
    ax1.grid(alpha=0.3)
    ax2.plot(t[sel], quad[sel], label="worst quad VCE", lw=1.2)
    ax2.plot(t[sel], ypair[sel], label="worst Y-pair VCE", lw=1.2)
    ax2.axhline(1.4, color="k", ls="--", lw=0.8, label="1.4 V rule")
    ax2.set_xlabel("time (us)")
    ax2.set_ylabel("V")
    ax2.legend(fontsize=8, loc="lower right")
    ax2.grid(alpha=0.3)
    if a.title:
        ax1.set_title(a.title, fontsize=9)
    fig.tight_layout()
    fig.savefig(a.png, dpi=90)
    print(f"quad_vce_max_v = {quad.max():.3f}")
    print(f"ypair_vce_max_v = {ypair.max():.3f}")


try:
    main()
except (MeasError, KeyError, OSError) as exc:
    sys.exit(f"plot_powerup: {exc}")
