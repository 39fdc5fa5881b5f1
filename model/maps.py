#!/usr/bin/env python3
"""What the model alone gives, with each corner's fitted parameters (`make model-maps`).

usage: python3 model/maps.py --cards build/model --out build/model --img doc/img tt slow_cold fast_hot
"""
from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import tqmeas  # noqa: E402
from model import fit as mf  # noqa: E402

OSDI = ROOT / "build/model/tutquad.osdi"
AMPLITUDES = [0.05, 0.1, 0.2, 0.3, 0.4, 0.5]
FREQUENCIES = [1e3, 1e4, 1e5, 1e6, 3e6, 1e7]
PERIODS = 4


def corners():
    limits = tomllib.loads((ROOT / "signoff/tutquad.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def commit() -> str:
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                         text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "model", "benches/model"],
                           cwd=ROOT).returncode
    return rev + (" with uncommitted model changes" if dirty else "")


def deck(card: str, corner: dict, xsrc: str, ysrc: str, analysis: list[str], vectors: str) -> str:
    return "\n".join([
        "* tutquad model alone",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        "vref vrs 0 1.2", "rref vrs vref 1k",
        f"vx xd 0 {xsrc}", f"vy yd 0 {ysrc}",
        "vcm cm 0 1.5",
        "ex1 x1s cm xd 0 0.5", "ex2 x2s cm xd 0 -0.5", "ey1 y1s cm yd 0 0.5", "ey2 y2s cm yd 0 -0.5",
        "rx1 x1s x1 1k", "rx2 x2s x2 1k", "ry1 y1s y1 1k", "ry2 y2s y2 1k",
        "cl out 0 5p",
        "ndut vdd 0 vref x1 x2 y1 y2 out vmid tqmodel",
        card,
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
        *analysis, f"wrdata rec.txt {vectors}", "echo model_map_done", ".endc", ".end", ""])


def run(text: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    (folder / "deck.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, timeout=600)
    log = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0 or "model_map_done" not in log:
        raise RuntimeError(f"{folder}: ngspice failed (see run.log)")
    return folder / "rec.txt"


def error_map(card, corner, folder):
    rec = mf.read_record(run(deck(card, corner, "0", "0", ["dc vx -0.5 0.5 0.025 vy -0.5 0.5 0.025",
                                                            "let w = v(out)", "let xv = v(xd)",
                                                            "let yv = v(yd)"], "w xv yv"), folder),
                         ["w", "xv", "yv"], 41 * 41)
    err = rec["w"] - (1.5 + 4 * rec["xv"] * rec["yv"])
    return rec["xv"], rec["yv"], err


def y_bandwidth(card, corner, folder):
    """The -3 dB frequency of OUT per volt of Y at X = +0.5 V (Hz)."""
    text = deck(card, corner, "0.5", "dc 0 ac 1", ["ac dec 20 1k 1g", "let g = mag(v(out))"], "g")
    rec = mf.read_record(run(text, folder), ["g"], 100)
    return mf.f3db(rec["scale"], rec["g"])


def tone_run(card, corner, folder, amp, freq, ydc):
    period = 1 / freq
    step = period / 256
    text = deck(card, corner, f"dc 0 sin(0 {amp} {freq})", f"{ydc}",
                [f"tran {step:.6g} {(PERIODS + 0.05) * period:.6g} 0 {step:.6g}",
                 f"linearize v(out)", "let w = v(out)"], "w")
    rec = mf.read_record(run(text, folder), ["w"], 4 * 256)
    return rec["scale"], rec["w"], period


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cards", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--img", type=Path, required=True)
    ap.add_argument("corner", nargs="+")
    a = ap.parse_args()
    if not OSDI.is_file():
        sys.exit(f"{OSDI}: no compiled model (make model)")
    table = corners()
    rev = commit()
    maps, thd_a, thd_f, ft_f, ybw = {}, {}, {}, {}, {}
    for c in a.corner:
        card_file = a.cards / f"card_{c}.spice"
        card = card_file.read_text().strip()
        if not card.startswith(".model tqmodel tutquad"):
            sys.exit(f"{card_file}: not a model card of the model bench")
        work = a.out / f"maps_{c}"
        x, y, err = error_map(card, table[c], work / "map")
        maps[c] = (x, y, err)
        with open(a.out / f"model_map_{c}.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow([f"# model error map, corner {c}, commit {rev}: X (V), Y (V), W - (1.5 + 4XY) (mV)"])
            for row in zip(x, y, 1000 * err):
                w.writerow([f"{v:.6g}" for v in row])
        ybw[c] = y_bandwidth(card, table[c], work / "ybw")
        thd_a[c] = []
        for amp in AMPLITUDES:
            t, wv, period = tone_run(card, table[c], work / f"thd_a{amp}", amp, 1e4, 0.5)
            thd_a[c].append(tqmeas.thd_db(t, wv, 1e4, PERIODS * period - 2 * period, 2))
        thd_f[c], ft_f[c] = [], []
        for f in FREQUENCIES:
            t, wv, period = tone_run(card, table[c], work / f"thd_f{f:g}", 0.5, f, 0.5)
            thd_f[c].append(tqmeas.thd_db(t, wv, f, PERIODS * period - 2 * period, 2))
            t, wv, period = tone_run(card, table[c], work / f"ft_f{f:g}", 0.5, f, 0.0)
            amp_f = tqmeas.amplitude(t, wv, f, PERIODS * period - 2 * period, 2)
            ft_f[c].append(20 * math.log10(max(amp_f, 1e-12) / 1.0))
        print(f"{c}: map worst {1000 * np.max(np.abs(err)):.2f} mV; THD at 0.5 V, 10 kHz "
              f"{thd_a[c][-1]:.1f} dB; feedthrough at 10 kHz {ft_f[c][1]:.1f} dB; "
              f"Y bandwidth {1e-6 * ybw[c]:.2f} MHz")

    with open(a.out / "model_thd_feedthrough.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow([f"# model alone, commit {rev}: corner, kind, x (V or Hz), value (dB)"])
        for c in a.corner:
            for amp, v in zip(AMPLITUDES, thd_a[c]):
                w.writerow([c, "thd_vs_amplitude_10khz", amp, f"{v:.2f}"])
            for f, v in zip(FREQUENCIES, thd_f[c]):
                w.writerow([c, "thd_vs_frequency_0.5v", f, f"{v:.2f}"])
            for f, v in zip(FREQUENCIES, ft_f[c]):
                w.writerow([c, "x_feedthrough_vs_frequency", f, f"{v:.2f}"])
            w.writerow([c, "y_bandwidth_hz_at_x_0.5v", "", f"{ybw[c]:.4g}"])
    plots(a, rev, maps, thd_a, thd_f, ft_f)
    return 0


def plots(a, rev, maps, thd_a, thd_f, ft_f):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    a.img.mkdir(parents=True, exist_ok=True)
    n = len(maps)
    fig, axes = plt.subplots(1, n, figsize=(3.3 * n, 3.5), constrained_layout=True)
    axes = np.atleast_1d(axes)
    lim = max(1000 * np.max(np.abs(e)) for _, _, e in maps.values())
    for ax, (c, (x, y, err)) in zip(axes, maps.items()):
        grid = np.round(np.linspace(-0.5, 0.5, 41), 4)
        z = np.full((41, 41), np.nan)
        for xv, yv, e in zip(np.round(x, 4), np.round(y, 4), err):
            z[np.searchsorted(grid, yv), np.searchsorted(grid, xv)] = 1000 * e
        im = ax.imshow(z, origin="lower", extent=[-0.5, 0.5, -0.5, 0.5], cmap="RdBu_r",
                       vmin=-lim, vmax=lim)
        ax.set_title(f"{c}: worst {1000 * np.max(np.abs(err)):.1f} mV", fontsize=9)
        ax.set_xlabel("X (V)")
        ax.set_ylabel("Y (V)")
    fig.colorbar(im, ax=axes, label="W − (1.5 V + 4XY) (mV)")
    fig.suptitle(f"model alone, error map, commit {rev}", fontsize=8)
    fig.savefig(a.img / "model_error_maps.png", dpi=80)
    plt.close(fig)

    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.0), constrained_layout=True)
    for c in thd_a:
        a1.plot(AMPLITUDES, thd_a[c], "o-", label=c)
        a2.semilogx(FREQUENCIES, thd_f[c], "o-", label=c)
    a1.set_xlabel("X amplitude (V), 10 kHz")
    a2.set_xlabel("frequency (Hz), X amplitude 0.5 V")
    for ax in (a1, a2):
        ax.set_ylabel("THD (dB), Y = +0.5 V")
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=8)
    fig.suptitle(f"Verilog-A model, THD (model alone, commit {rev})", fontsize=9)
    fig.savefig(a.img / "model_thd.png", dpi=80)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(4.5, 3.0), constrained_layout=True)
    for c in ft_f:
        ax.semilogx(FREQUENCIES, ft_f[c], "o-", label=c)
    ax.set_xlabel("frequency (Hz), X amplitude 0.5 V, Y = 0")
    ax.set_ylabel("OUT at the X frequency (dB re 1 V)")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"Verilog-A model, X feedthrough (model alone, commit {rev})", fontsize=8)
    fig.savefig(a.img / "model_feedthrough.png", dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (mf.RecordError, mf.FitError, tqmeas.MeasError, RuntimeError, OSError, KeyError) as exc:
        sys.exit(f"model maps: {exc}")
