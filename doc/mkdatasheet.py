#!/usr/bin/env python3
"""Type out doc/datasheet.md and its curves under doc/img/ from the records of one run.

usage: mkdatasheet.py RUN [--curves DIR] [--model DIR] [--without-model] [--commit REV]
                          [--out doc/datasheet.md] [--img doc/img]

RUN is the folder of a whole `signoff run` (build/signoff, holding tutquad/, tq_core/ and
tq_xgm/). Benches that the run made without a raw file are read from --curves (`make curves`), or from the
run itself with --curves-from-run.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.netlist import read_raw  # noqa: E402
from meas.tqmeas import MeasError  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
CORNER_WORDS = {"tt": "tt (27 °C, 3.3 V)", "slow_cold": "slow_cold (−40 °C, 3.3 V)",
                "fast_hot": "fast_hot (105 °C, 3.6 V)"}
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MAX_PNG_BYTES = 150_000


class DatasheetError(Exception):
    pass


# run records

def read_values(path: Path) -> dict:
    """spec/values.csv of a run: {row: [(where, value, unit, netlist)]}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, not row,where,value,unit,netlist")
        for n, rec in enumerate(reader, start=2):
            if None in rec.values() or None in rec:
                raise DatasheetError(f"{path}:{n}: wrong number of fields")
            try:
                value = float(rec["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{n}: value {rec['value']!r} is not a number") from None
            if not math.isfinite(value) or not rec["row"] or not rec["where"]:
                raise DatasheetError(f"{path}:{n}: garbled record {rec}")
            values.setdefault(rec["row"], []).append((rec["where"], value, rec["unit"], rec["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no records")
    return values


def read_config(path: Path) -> dict:
    """A signoff configuration with the limits file it includes: rows and drawn cells."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    cfg = tomllib.loads(path.read_text())
    rows = []
    if "include" in cfg:
        rows += tomllib.loads((ROOT / cfg["include"]).read_text()).get("spec", [])
    rows += cfg.get("spec", [])
    lib = cfg.get("library", {})
    drawn = list(lib.get("cells", [])) if lib.get("layout") else []
    drawn += [c["name"] for c in cfg.get("cell", []) if c.get("layout") and c["name"] not in drawn]
    return {"rows": rows, "drawn": drawn, "benches": [b["name"] for b in cfg.get("bench", [])]}


def figures_of(log: Path) -> dict:
    """The `name = number` lines of a run.log, post.log or command.log."""
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return out


def run_commit(run: Path, given: str | None) -> str:
    if given:
        return given
    try:
        rev = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise DatasheetError(f"{run}: not inside a git clone; name the run's commit with --commit") from None
    return rev


# the electrical table

def worst(row: dict, values: list) -> tuple:
    """(value, where) of the record farthest from passing the row's limit, or nearest failing it."""
    lo, hi = row.get("min"), row.get("max")
    if lo is None and hi is None:
        raise DatasheetError(f"row {row['name']} has no limit")

    def margin(rec):
        v = rec[1]
        return min(v - lo if lo is not None else math.inf, hi - v if hi is not None else math.inf)
    rec = min(values, key=margin)
    return rec[1], rec[0], margin(rec)


def summary(row: dict, values: list) -> dict:
    """Least, typical and greatest of a row's records. Typical is the tt value, or the median of
    the tt mismatch samples."""
    vals = [v for _, v, _, _ in values]
    tt = [v for where, v, _, _ in values if where.split()[0] == "tt" and "vdd=" not in where]
    typ = None
    sampled = any("sample" in where for where, *_ in values)
    if tt:
        typ = float(np.median(tt)) if sampled else tt[0]
    w = worst(row, values)
    return {"min": min(vals), "max": max(vals), "typ": typ, "sampled": sampled,
            "worst": w[0], "where": w[1], "margin": w[2], "n": len(vals)}


def source_of(row: dict, netlists: set, drawn: list, block: bool = False) -> str:
    if row["figure"] == "model.max_err_mv":
        return "model against extracted tq_xgm, tq_core; schematic rest"
    if row["figure"].split(".")[0] == "model":
        return "block record of the model bench (schematic)"
    if block:
        return "extracted"
    words = {"configured": "one kit device",
             "schematic": f"extracted {', '.join(drawn)}; schematic rest" if drawn else "schematic",
             "layout": "extracted"}
    return ", ".join(sorted(words.get(n, n) for n in netlists))


def fmt(x) -> str:
    if x is None:
        return "—"
    if x == 0:
        return "0"
    return f"{x:.4g}"


def limit_words(row: dict) -> str:
    lo, hi = row.get("min"), row.get("max")
    return " ".join(p for p in (f"≥ {fmt(lo)}" if lo is not None else "",
                                f"≤ {fmt(hi)}" if hi is not None else "") if p)


def conditions(row: dict) -> str:
    words = row.get("about", "")
    where = []
    if row.get("corners"):
        where.append(", ".join(row["corners"]))
    if row.get("at"):
        where.append(", ".join(f"{k} = {v}" for k, v in row["at"].items()))
    if row.get("samples"):
        where.append(f"{row['samples']} mismatch samples at tt")
    return (words + (f" ({'; '.join(where)})" if where else "")).replace("|", "\\|")


def electrical_table(rows: list, values: dict, drawn: list, block: bool = False) -> str:
    out = ["| parameter | conditions | min | typ | max | limit | unit | worst (where) | source |",
           "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        recs = values.get(row["name"])
        unit = row.get("unit", "")
        stretch = " (stretch)" if row.get("stretch") and "stretch" not in row.get("about", "") else ""
        if not recs:
            src = source_of(row, set(), drawn, block)
            out.append(f"| {row['name']}{stretch} | {conditions(row)} | — | — | — | {limit_words(row)} | "
                       f"{unit} | not measured in this run | {src} |")
            continue
        s = summary(row, recs)
        typ = fmt(s["typ"]) + (f" (median of {s['n']})" if s["sampled"] and s["typ"] is not None else "")
        missed = " **missed**" if s["margin"] < 0 else ""
        src = source_of(row, {r[3] for r in recs}, drawn, block)
        out.append(f"| {row['name']}{stretch} | {conditions(row)} | {fmt(s['min'])} | {typ} | "
                   f"{fmt(s['max'])} | {limit_words(row)} | {unit} | {fmt(s['worst'])} ({s['where']}){missed} | {src} |")
    return "\n".join(out)


# npn13G2 groups

GROUP_LINE = re.compile(r"(vce_max|vce_min|vbc_max|vbe_rev)_(.+)_v")


def block_of_instances() -> dict:
    """Instance name in tq_top -> block (xcore -> tq_core)."""
    text = (ROOT / "ip/tq_top.spice").read_text()
    return {w[0].lower(): w[-1] for w in (l.split() for l in text.splitlines())
            if w and w[0].lower().startswith("x")}


def read_groups(log: Path) -> dict:
    """{group: {"vce_max": v, "vbc_max": v, ...}} from the group lines of a grid or headroom post.log."""
    figs = figures_of(log)
    groups = {}
    for name, v in figs.items():
        m = GROUP_LINE.fullmatch(name)
        if m and len(m.group(2).split("_")) >= 4:
            groups.setdefault(m.group(2), {})[m.group(1)] = v
    if not groups:
        raise DatasheetError(f"{log}: no npn13G2 group lines")
    for g, d in groups.items():
        if "vce_max" not in d or "vbc_max" not in d:
            raise DatasheetError(f"{log}: group {g} without its vce_max and vbc_max lines")
    return groups


ROLES = {
    ("tq_core", "op", "da", "yca"): "Q1", ("tq_core", "on", "db", "yca"): "Q2",
    ("tq_core", "op", "db", "ycb"): "Q3", ("tq_core", "on", "da", "ycb"): "Q4",
    ("tq_core", "vd", "vd", "da"): "D1", ("tq_core", "vd", "vd", "db"): "D2",
    ("tq_core", "yca", "y1", "yea"): "Y pair", ("tq_core", "ycb", "y2", "yeb"): "Y pair",
    ("tq_xgm", "xca", "x1", "xea"): "X pair", ("tq_xgm", "xcb", "x2", "xeb"): "X pair",
    ("tq_vd", "tm", "qb", "fbn"): "VBE multiplier",
}


def group_words(group: str, blocks: dict) -> str:
    parts = group.split("_")
    if len(parts) < 4:
        return group
    inst, c, b, e = "_".join(parts[:-3]), *parts[-3:]
    block = blocks.get(inst, inst)
    role = ROLES.get((block, c, b, e), "clamp" if block == "tq_core" and c == b else "")
    return f"{block} {role} (C {c.upper()}, B {b.upper()}, E {e.upper()})".replace("  ", " ")


def groups_tables(run: Path, blocks: dict) -> tuple:
    """The VCE and VBC tables, per group, per corner and crossing of the grid and headroom benches."""
    spec = run / "tutquad" / "spec"
    columns = []
    for bench in ("grid", "headroom"):
        folder = spec / bench
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder")
        for where in sorted(p.name for p in folder.iterdir() if p.is_dir()):
            columns.append((f"{bench} {where.replace('_vdd_', ' vdd=')}", read_groups(folder / where / "post.log")))
    order = {c: i for i, c in enumerate(CORNERS)}
    columns.sort(key=lambda c: (c[0].split()[0] != "grid", order.get(c[0].split()[1], 9), c[0]))
    names = sorted({g for _, gs in columns for g in gs}, key=lambda g: group_words(g, blocks))
    tables = []
    for key, label in (("vce_max", "VCE"), ("vbc_max", "VBC")):
        head = "| npn13G2 group | " + " | ".join(c for c, _ in columns) + " |"
        lines = [head, "|---|" + "---|" * len(columns)]
        for g in names:
            cells = [fmt(gs[g][key]) if g in gs else "—" for _, gs in columns]
            lines.append(f"| {group_words(g, blocks)} | " + " | ".join(cells) + " |")
        tables.append((label, "\n".join(lines)))
    return tables, [c for c, _ in columns]


# the input windows

def window_table(path: Path) -> tuple:
    """The first lines (provenance) and a condensed table of doc/window.md."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    m = re.search(r"on commit\s+(\S+?);", " ".join(lines))
    if not m:
        raise DatasheetError(f"{path}: no commit named in its header")
    rows = [l for l in lines if l.startswith("| X |") or l.startswith("| Y |")]
    if not rows:
        raise DatasheetError(f"{path}: no window rows")
    out = ["| input | corner | VREF nominal | narrowest over VREF ± 1 % | limited by |", "|---|---|---|---|---|"]
    for r in rows:
        cells = [c.strip() for c in r.strip("|").split("|")]
        if len(cells) != 7:
            raise DatasheetError(f"{path}: garbled row {r!r}")
        out.append(f"| {cells[0]} | {cells[1]} | {cells[2]} | {cells[5]} | {cells[6]} |")
    return m.group(1), "\n".join(out)


# raw files with AC data

def read_raw_plots(path: Path) -> list:
    """Every plot of an ngspice binary raw file, real or complex: [{name: array}]."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    blob = path.read_bytes()
    plots, pos = [], 0
    while pos < len(blob):
        mark = blob.find(b"Binary:\n", pos)
        if mark < 0:
            raise DatasheetError(f"{path}: no binary section after byte {pos}")
        head = blob[pos:mark].decode(errors="replace").splitlines()
        fields, names, in_vars = {}, [], False
        for line in head:
            if in_vars:
                parts = line.split()
                if len(parts) >= 3:
                    names.append(parts[1].lower())
                continue
            if line.startswith("Variables:"):
                in_vars = True
            elif ":" in line:
                k, v = line.split(":", 1)
                fields[k.strip().lower()] = v.strip()
        try:
            nvar, npts = int(fields["no. variables"]), int(fields["no. points"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: plot header without its counts") from None
        if len(names) != nvar:
            raise DatasheetError(f"{path}: {len(names)} variables listed for {nvar}")
        cplx = "complex" in fields.get("flags", "")
        width = 16 if cplx else 8
        start = mark + len(b"Binary:\n")
        end = start + nvar * npts * width
        if end > len(blob):
            raise DatasheetError(f"{path}: truncated data")
        data = np.frombuffer(blob[start:end], dtype="<f8")
        if cplx:
            data = data.reshape(npts, nvar, 2)
            data = data[..., 0] + 1j * data[..., 1]
        else:
            data = data.reshape(npts, nvar)
        if not np.all(np.isfinite(data)):
            raise DatasheetError(f"{path}: non-finite values")
        plots.append({n: data[:, i] for i, n in enumerate(names)})
        pos = end
        while pos < len(blob) and blob[pos:pos + 1] in (b"\n", b"\r"):
            pos += 1
    if not plots:
        raise DatasheetError(f"{path}: no plot")
    return plots


def vector(plot: dict, name: str, where: Path) -> np.ndarray:
    """A vector of a plot by name; ngspice names one written with its plot as v(PLOT.NAME)."""
    hits = [k for k in plot if k == name or (k.endswith(f".{name})") and k.startswith("v("))]
    if len(hits) != 1:
        raise DatasheetError(f"{where}: no single vector {name} among {sorted(plot)[:6]}")
    return plot[hits[0]]


def read_wrdata(path: Path, ncols: int) -> np.ndarray:
    """An ngspice wrdata file of ncols vectors: (x, y) pairs per vector on one scale."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    if d.shape[1] != 2 * ncols or d.shape[0] < 2:
        raise DatasheetError(f"{path}: {d.shape[1]} columns where {2 * ncols} are expected")
    return np.column_stack([d[:, 0]] + [d[:, 2 * k + 1] for k in range(ncols)])


# curves

def plt_module():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(fig, path: Path, note: str) -> None:
    fig.text(0.01, 0.005, note, fontsize=6, color="0.35", ha="left", va="bottom")
    fig.savefig(path, dpi=100)
    if path.stat().st_size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {path.stat().st_size} bytes, over {MAX_PNG_BYTES}")


def grid_points(raw: dict) -> tuple:
    """(X, Y, OUT) at the end of each hold of the grid walk (benches/gen_walks.py)."""
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_walks
    npts = len(gen_walks.walk(gen_walks.WALKS["grid.sp"]))
    for name in ("time", "v(out)", "v(xd)", "v(yd)"):
        if name not in raw:
            raise DatasheetError(f"grid.raw: no vector {name}")
    t = raw["time"]
    reads = gen_walks.HOLD_US * 1e-6 * np.arange(1, npts + 1)
    if t[-1] < reads[-1] * (1 - 1e-9):
        raise DatasheetError(f"grid.raw ends at {t[-1]:.4g} s, before the walk's last point")
    return tuple(np.interp(reads, t, raw[n]) for n in ("v(xd)", "v(yd)", "v(out)"))


def plot_dc(run: Path, img: Path, tag: str, source: str) -> str:
    plt = plt_module()
    fig, axes = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    for ax, c in zip(axes, CORNERS):
        x, y, out = grid_points(read_raw(run / "tutquad/spec/grid" / c / "grid.raw"))
        for yv in sorted(set(np.round(y, 3))):
            sel = np.isclose(y, yv, atol=1e-3)
            order = np.argsort(x[sel])
            ax.plot(x[sel][order], out[sel][order], marker=".", ms=3, lw=0.8, label=f"{yv:+.3g}")
        ax.set_title(CORNER_WORDS[c], fontsize=8)
        ax.set_xlabel("X (V)")
    axes[0].set_ylabel("OUT (V)")
    axes[-1].legend(title="Y (V)", fontsize=6, title_fontsize=6, loc="upper left", bbox_to_anchor=(1.02, 1))
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    name = "dc_transfer.png"
    save(fig, img / name, f"bench grid, {tag}; {source}")
    plt.close(fig)
    return name


def plot_ybw(curves: Path, img: Path, source: str, label: str | None = None) -> tuple:
    plt = plt_module()
    fig, ax = plt.subplots(figsize=(5, 2.8))
    runs = []
    for c in CORNERS:
        folder = curves / "ybw" / c
        raw = folder / "ybw.raw"
        plot = read_raw_plots(raw)[0]
        f = vector(plot, "frequency", raw).real
        g = 20 * np.log10(np.abs(vector(plot, "v(out)", raw)))
        check_figure(folder, "f3db_mhz", 1e-6 * crossing(f, g - g[0], -3.0), 0.02)
        ax.semilogx(f, g - g[0], color=COLOURS[c], lw=1, label=c)
        runs.append(None if label else curve_run(folder))
    ax.axhline(-3, color="0.5", lw=0.6, ls="--")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("OUT/Y relative to 1 kHz (dB)")
    ax.set_ylim(-20, 3)
    ax.legend(fontsize=7)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    name = "y_response.png"
    made = label or common_run(runs)
    save(fig, img / name, f"bench ybw, X = +0.5 V, {made}; {source}")
    plt.close(fig)
    return name, made


def plot_psr(curves: Path, img: Path, source: str, label: str | None = None) -> tuple:
    plt = plt_module()
    fig, ax = plt.subplots(figsize=(5, 2.8))
    runs = []
    for c in CORNERS:
        folder = curves / "psr" / c
        raw = folder / "psr.raw"
        plots = read_raw_plots(raw)
        if len(plots) != 2:
            raise DatasheetError(f"{raw}: {len(plots)} plots where two are expected")
        for plot, case in zip(plots, ("zero", "full")):
            check_figure(folder, f"psr_100k_{case}_db", -20 * np.log10(abs(vector(plot, "v(out)", raw)[0])), 0.01)
        for plot, style, words in zip(plots, ("-", "--"), ("X = Y = 0", "X = Y = +0.5 V")):
            ax.plot(vector(plot, "frequency", raw).real / 1e6, -20 * np.log10(np.abs(vector(plot, "v(out)", raw))),
                    color=COLOURS[c], ls=style, marker=".", ms=3, lw=1, label=f"{c}, {words}")
        runs.append(None if label else curve_run(folder))
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    name = "psr.png"
    made = label or common_run(runs)
    save(fig, img / name, f"bench psr, {made}; {source}")
    plt.close(fig)
    return name, made


def plot_startup(run: Path, img: Path, tag: str, source: str) -> str:
    plt = plt_module()
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 2.8))
    for ax, (file, span, words) in zip(axes, (("startup_ramp1.txt", 20e-6, "1 µs VDD ramp"),
                                              ("startup_ramp100.txt", 120e-6, "100 µs VDD ramp"))):
        for c in CORNERS:
            d = read_wrdata(run / "tutquad/spec/startup" / c / file, 3)
            sel = d[:, 0] <= span
            ax.plot(d[sel, 0] * 1e6, d[sel, 2], color=COLOURS[c], lw=1, label=f"OUT, {c}")
            ax.plot(d[sel, 0] * 1e6, d[sel, 1], color=COLOURS[c], lw=0.6, ls=":", label=f"VDD, {c}")
        ax.set_title(words, fontsize=8)
        ax.set_xlabel("time (µs)")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=6, ncol=2)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    name = "startup.png"
    save(fig, img / name, f"bench startup, X = +0.5 V, Y = -0.5 V, {tag}; {source}")
    plt.close(fig)
    return name


def crossing(f: np.ndarray, g: np.ndarray, level: float) -> float:
    """First frequency where g falls through level, linear in log f."""
    below = np.nonzero(g < level)[0]
    if below.size == 0 or below[0] == 0:
        raise DatasheetError(f"the response does not fall through {level} dB")
    i = below[0]
    t = (level - g[i - 1]) / (g[i] - g[i - 1])
    return float(10 ** (np.log10(f[i - 1]) + t * (np.log10(f[i]) - np.log10(f[i - 1]))))


def check_figure(folder: Path, name: str, value: float, tol: float) -> None:
    """The curve against the figure its bench printed in the same run (a misread raw file fails)."""
    printed = figures_of(folder / "run.log").get(name)
    if printed is None:
        raise DatasheetError(f"{folder}/run.log: no figure {name}")
    if abs(value - printed) > tol * max(1.0, abs(printed)) and abs(value - printed) > tol:
        raise DatasheetError(f"{folder}: the curve gives {name} = {value:.4g}, the run printed {printed:.4g}")


def curve_run(folder: Path) -> str:
    note = folder / "run.txt"
    if not note.is_file():
        raise DatasheetError(f"{note}: no such file (the command and commit of that run)")
    m = re.search(r"on commit (\S+)", note.read_text())
    if not m:
        raise DatasheetError(f"{note}: no commit named")
    return m.group(1)


def common_run(revs: list) -> str:
    return "signoff sim at " + ", ".join(CORNERS) + " on commit " + ", ".join(sorted(set(revs)))


# the model

def read_model(run: Path, model: Path) -> dict:
    """The model bench's parameters from the run, and the model-alone results of `make model-maps`
    (build/model/model_map_CORNER.csv, model_thd_feedthrough.csv), each with the commit it names."""
    logs = sorted((run / "tutquad/spec/model").glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{run}/tutquad/spec/model/*/command.log: the run holds no model bench "
                             "records (use --without-model to leave the model out)")
    params = {log.parent.name: figures_of(log) for log in logs}
    maps, commits = {}, set()
    for c in CORNERS:
        path = model / f"model_map_{c}.csv"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file (`make model-maps`; use --without-model to "
                                 "leave the model out)")
        commit, rows = read_model_csv(path, 3)
        commits.add(commit)
        maps[c] = max(abs(float(r[2])) for r in rows)
    path = model / "model_thd_feedthrough.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (`make model-maps`)")
    commit, rows = read_model_csv(path, 4)
    commits.add(commit)
    curves = {}
    for corner, kind, x, value in rows:
        curves.setdefault((corner, kind), []).append((float(x) if x else None, float(value)))
    for c in CORNERS:
        for kind in ("thd_vs_amplitude_10khz", "y_bandwidth_hz_at_x_0.5v"):
            if (c, kind) not in curves:
                raise DatasheetError(f"{path}: no {kind} rows for {c}")
    return {"params": params, "map_worst_mv": maps, "curves": curves, "commits": sorted(commits)}


def read_model_csv(path: Path, width: int) -> tuple:
    """(commit, rows) of a model-maps CSV: a quoted comment line naming the commit, then rows."""
    with open(path, newline="") as f:
        rows = [r for r in csv.reader(f) if r]
    if not rows:
        raise DatasheetError(f"{path}: empty")
    m = re.search(r"commit (\w+)", rows[0][0])
    if not rows[0][0].startswith("#") or not m:
        raise DatasheetError(f"{path}: its first line names no commit")
    body = rows[1:]
    if not body or any(len(r) != width for r in body):
        raise DatasheetError(f"{path}: rows of {width} columns expected")
    try:
        for r in body:
            float(r[-1])
            if width == 3:
                float(r[0]), float(r[1])
            elif r[2]:
                float(r[2])
    except ValueError:
        raise DatasheetError(f"{path}: garbled row") from None
    return m.group(1), body


def model_summary(m: dict) -> list:
    """Table lines: per corner, the map's worst error, THD at 0.5 V and 10 kHz, and the Y bandwidth."""
    lines = ["| figure (model alone) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    thd, bw = [], []
    for c in CORNERS:
        pts = dict(m["curves"][(c, "thd_vs_amplitude_10khz")])
        if 0.5 not in pts:
            raise DatasheetError(f"model THD for {c}: no point at 0.5 V")
        thd.append(fmt(pts[0.5]))
        bw.append(fmt(m["curves"][(c, "y_bandwidth_hz_at_x_0.5v")][0][1] / 1e6))
    lines.append("| worst error against 1.5 V + 4XY over 41 by 41 points (mV) | " +
                 " | ".join(fmt(m["map_worst_mv"][c]) for c in CORNERS) + " |")
    lines.append("| THD, X 0.5 V at 10 kHz, Y = +0.5 V (dB) | " + " | ".join(thd) + " |")
    lines.append("| Y bandwidth at X = +0.5 V (MHz) | " + " | ".join(bw) + " |")
    return lines


# the document

PORTS = [
    ("VDD", "supply", "3.3 to 3.6 V"),
    ("VSS", "ground", "0 V"),
    ("VREF", "input", "1.2 V reference of the chip, a gate (no DC load); sets K and VMID"),
    ("X1, X2", "input", "X = X1 − X2 within ±0.5 V, balanced about 1.5 V, 1 kΩ source"),
    ("Y1, Y2", "input", "Y = Y1 − Y2 within ±0.5 V, balanced about 1.5 V, 1 kΩ source"),
    ("OUT", "output", "VMID + K·X·Y, 0.5 to 2.5 V, into 5 pF and the next stage's X input through 1 kΩ"),
    ("VMID", "output", "buffered 1.25·VREF (1.5 V), the next stage's reference; sinks the converter's RF2 current"),
]

MODEL_IMAGES = ("model_error_maps.png", "model_thd.png", "model_feedthrough.png")

DIAGRAM = """\
 X1,X2 ─▶ tq_xgm (X pair, RX) ─▶ tq_tails (cascodes) ─▶ tq_core: D1, D2 at VD (inverse tanh)
                                                            │ DA, DB
 Y1,Y2 ─▶ tq_core: Y pair, RY ─▶ quad Q1..Q4 ─▶ OP, ON on RL ─▶ tq_conv (op-amp, RC, RF) ─▶ OUT
 VREF  ─▶ tq_bias: V-I loop on R_B ─▶ mirrors ─▶ NBX, NBY, NB, VCX
                  VDIV = 1.25·VREF ─▶ tq_vmid ─▶ VMID
 VDD   ─▶ tq_vd: VD = VDD/2 + 1.5·VBE + c"""


def build(args) -> str:
    run = Path(args.run)
    img = Path(args.img)
    img.mkdir(parents=True, exist_ok=True)
    commit = run_commit(run, args.commit)
    tag = f"`signoff run signoff/tutquad.toml` on commit {commit}"
    top = read_config(ROOT / "signoff/tutquad.toml")
    values = read_values(run / "tutquad/spec/values.csv")
    block_cfgs = {b: read_config(ROOT / f"signoff/{b}.toml") for b in ("tq_core", "tq_xgm")}
    block_values = {b: read_values(run / b / "spec/values.csv") for b in block_cfgs}
    source = f"extracted {', '.join(top['drawn'])}; schematic rest" if top["drawn"] else "schematic"
    blocks = block_of_instances()
    win_commit, win_table = window_table(Path(args.window))
    group_tables, group_columns = groups_tables(run, blocks)

    images = {"dc": plot_dc(run, img, tag, source), "startup": plot_startup(run, img, tag, source)}
    if args.curves_from_run:
        curves, label = run / "tutquad/spec", tag
    else:
        curves, label = Path(args.curves), None
    images["ybw"], ybw_run = plot_ybw(curves, img, source, label)
    images["psr"], psr_run = plot_psr(curves, img, source, label)
    model = None
    if not args.without_model:
        model = read_model(run, Path(args.model))
        for name in MODEL_IMAGES:
            if not (img / name).is_file():
                raise DatasheetError(f"{img / name}: no such file (`make model-maps` writes it)")

    rel = Path("img")
    s = []
    s.append("# tutquad")
    s.append("")
    s.append(f"This datasheet is typed out by doc/mkdatasheet.py (`make datasheet`) from the records of one "
             f"run, {tag}" + ("" if args.curves_from_run else ", with the Y response and supply rejection "
                                 "curves of `make curves`") + ". Every figure "
             "names its bench, corner, commit and source.")
    s.append("")
    s.append("tutquad is a linearized four-quadrant analog multiplier (Gilbert's technique) on IHP SG13G2 "
             "for the nonlinear controller of a servo chip:")
    s.append("")
    s.append("    OUT = VMID + K·(X1 − X2)·(Y1 − Y2),   K = 4.0 /V,   VMID = 1.5 V")
    s.append("")
    s.append("The X input is an npn13G2 pair degenerated by RX, whose diode loads predistort by inverse tanh; "
             "the Y input is an npn13G2 pair degenerated by RY; the quad takes both to a pair of matched "
             "rsil loads, and a two-stage op-amp turns the collector difference into OUT about VMID. "
             "K rests on resistor ratios because every bias current is VREF across a string of one unit "
             "resistor. The blocks and their sizes are described in doc/design.md.")
    s.append("")
    s.append("## Block diagram")
    s.append("")
    s.append("```")
    s.append(DIAGRAM)
    s.append("```")
    s.append("")
    s.append("## Ports")
    s.append("")
    s.append("| port | direction | description |")
    s.append("|---|---|---|")
    s += [f"| {a} | {b} | {c} |" for a, b, c in PORTS]
    s.append("")
    s.append("## Operating conditions")
    s.append("")
    s.append("| parameter | min | typ | max | unit |")
    s.append("|---|---|---|---|---|")
    s.append("| supply VDD | 3.3 | 3.3 | 3.6 | V |")
    s.append("| temperature | −40 | 27 | 105 | °C |")
    s.append("| VREF | 1.188 | 1.2 | 1.212 | V |")
    s.append("| X, Y differential | −0.5 | | 0.5 | V |")
    s.append("| load on OUT | | 5 pF and one tutquad X input through 1 kΩ | | |")
    s.append("")
    s.append("The corners are tt (27 °C, 3.3 V), slow_cold (−40 °C, 3.3 V, ss, wcs passives and HBT) and "
             "fast_hot (105 °C, 3.6 V, ff, bcs passives and HBT). Since IX = 8·VREF/R_B and VMID is a tap "
             "of the same string, K and VMID follow VREF:")
    s.append("")
    s.append("    K ∝ 1/VREF,   VMID = 1.25·VREF")
    s.append("")
    s.append("A VREF 1 % low raises K by 1 % and lowers VMID by 15 mV. The rows below run at VREF = 1.2 V; "
             "the ±1 % range is the one the window bench covers.")
    s.append("")
    s.append("## Electrical characteristics")
    s.append("")
    s.append(f"From {tag}. Min and max are taken over the corners, the crossings of supply and "
             "temperature and the mismatch samples that each row names; typ is the tt value (the median "
             "of the 30 fixed-seed samples where a row has them). In the source column, tq_xgm and tq_core "
             "are simulated from their extracted layout (capacitance only) and every other block from its "
             "schematic.")
    s.append("")
    s.append(electrical_table(top["rows"], values, top["drawn"]))
    s.append("")
    s.append("### The drawn blocks alone")
    s.append("")
    s.append("From the same run (signoff/tq_core.toml, signoff/tq_xgm.toml); source: extracted layout.")
    s.append("")
    for b in ("tq_core", "tq_xgm"):
        s.append(electrical_table(block_cfgs[b]["rows"], block_values[b], [b], block=True))
        s.append("")
    s.append("## Input common-mode window")
    s.append("")
    s.append(f"From doc/window.md (`make window` on commit {win_commit}; source: schematic). Each entry is "
             "the input common mode over which the product error at the four corners of the full-scale "
             "grid stays within 80 mV and every npn13G2 keeps VCE ≤ 1.4 V and VBC ≤ +0.3 V, the other "
             "input at 1.5 V.")
    s.append("")
    s.append(win_table)
    s.append("")
    s.append("## npn13G2 junction voltages")
    s.append("")
    s.append(f"Worst collector-emitter voltage and forward base-collector voltage of each npn13G2 group "
             f"under the DUT over the 9 by 9 input grid (grid bench) and over the grid's edges at −40 °C "
             f"with 3.6 V (headroom bench), from the post.log of each run of {tag}; source: {source}. "
             "A group is a block's devices on the same three nets; the kit's rules are VCE ≤ 1.4 V "
             "(BVCEO) and VBC ≤ +0.3 V.")
    s.append("")
    for label, table in group_tables:
        s.append(f"{label} (V):")
        s.append("")
        s.append(table)
        s.append("")
    s.append("## Typical characteristics")
    s.append("")
    s.append(f"![DC transfer](img/{images['dc']})")
    s.append("")
    s.append(f"DC transfer: OUT against X for the nine Y values of the grid bench, read at the end of each "
             f"hold of the staircase walk (grid.raw at each corner, {tag}; {source}).")
    s.append("")
    s.append(f"![Y response](img/{images['ybw']})")
    s.append("")
    s.append(f"Y small-signal response at X = +0.5 V into the fixture's load (ybw.raw, {ybw_run}; {source}).")
    s.append("")
    s.append(f"![Supply rejection](img/{images['psr']})")
    s.append("")
    s.append(f"Supply rejection, OUT against VDD, at X = Y = 0 and X = Y = +0.5 V; the bench samples "
             f"100 kHz to 1 MHz (psr.raw, {psr_run}; {source}).")
    s.append("")
    s.append(f"![Start-up](img/{images['startup']})")
    s.append("")
    s.append(f"Start-up with the inputs and VREF present before VDD (startup bench, {tag}; {source}).")
    s.append("")
    s.append("## Model")
    s.append("")
    if model is None:
        s.append("Left out of this datasheet: the run holds no model bench records and no build/model "
                 "outputs were read (`--without-model`).")
    else:
        s.append(f"Parameters printed by the model bench ({tag}; source: model):")
        s.append("")
        corners = [c for c in CORNERS if c in model["params"]] + \
                  [c for c in model["params"] if c not in CORNERS]
        names = sorted({n for c in corners for n in model["params"][c] if "cpu_s" not in n})
        s.append("| parameter | " + " | ".join(corners) + " |")
        s.append("|---|" + "---|" * len(corners))
        for n in names:
            s.append(f"| {n} | " + " | ".join(fmt(model["params"][c].get(n)) for c in corners) + " |")
        s.append("")
        made = "`make model-maps` on commit " + ", ".join(model["commits"])
        s.append(f"What the model alone gives, with each corner's fitted parameters ({made}; source: model):")
        s.append("")
        s += model_summary(model)
        s.append("")
        s.append("![Model error maps](img/model_error_maps.png)")
        s.append("")
        s.append(f"Error of the model alone against 1.5 V + 4XY over the input square ({made}; source: model).")
        s.append("")
        s.append("![Model THD](img/model_thd.png)")
        s.append("")
        s.append(f"THD of the model against X amplitude and frequency, Y = +0.5 V ({made}; source: model).")
        s.append("")
        s.append("![Model feedthrough](img/model_feedthrough.png)")
        s.append("")
        s.append(f"X feedthrough of the model against frequency, Y = 0 ({made}; source: model). A corner's "
                 "fit holds no mismatch, so this is far below the transistors' sampled figure.")
    s.append("")
    s.append("## Layout")
    s.append("")
    s.append("![tq_core as drawn](layout_core.png)")
    s.append("")
    s.append("tq_core as drawn by layout/draw.py (`make layout`). The quad's four transistors alternate in "
             "rows with their centroids coincident, D1 and D2 alternate in two rows in the middle of the "
             "array, dummies close every row, and the resistor bank under the array holds RY and the two "
             "RL strings.")
    s.append("")
    return "\n".join(s)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--curves", default="build/curves")
    ap.add_argument("--curves-from-run", action="store_true")
    ap.add_argument("--model", default="build/model")
    ap.add_argument("--without-model", action="store_true")
    ap.add_argument("--commit")
    ap.add_argument("--window", default=str(ROOT / "doc/window.md"))
    ap.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    ap.add_argument("--img", default=str(ROOT / "doc/img"))
    args = ap.parse_args(argv)
    try:
        text = build(args)
    except (DatasheetError, MeasError) as exc:
        print(f"mkdatasheet: {exc}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text.rstrip() + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
