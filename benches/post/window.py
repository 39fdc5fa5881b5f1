"""Input common-mode window of tutquad, from benches/window.sp.

    python3 benches/post/window.py walk          the deck's walk (bxd, byd, bxc, byc lines)
    python3 benches/post/window.py               post script on $SIGNOFF_DIR
    python3 benches/post/window.py table LOG...  doc/window.md from the logs of `make window`

An end is placed where the first criterion to fail crosses its limit, linear between the last
passing and the first failing common mode. An end at the walk's edge still passing is flagged.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from meas.netlist import npn_devices, npn_worst_per_point, read_deck, read_raw  # noqa: E402
from meas.tqmeas import MeasError, read_columns  # noqa: E402

CM0, LOW, HIGH, STEP = 1.5, 1.2, 1.8, 0.05
FULL, GRID_STEP = 0.5, 0.125
ERR_MAX_MV, VCE_MAX, VBC_MAX = 80.0, 1.4, 0.3
CORNERS = [(1, 1), (1, -1), (-1, -1), (-1, 1)]
VREF_CASES = ["nom", "lo", "hi"]
# the record's columns after the sweep: the walk's four sources and OUT; the npn13G2 levels come
# from the raw file of the same sweep
NAMES = ["xd", "yd", "xc", "yc", "out"]


def _ramp(a: float, b: float, step: float) -> list[float]:
    """Points from a (excluded) to b (included) in steps of at most `step`."""
    n = max(1, int(round(abs(b - a) / step)))
    return [a + (b - a) * k / n for k in range(1, n + 1)]


def walk() -> list[tuple[float, float, float, float]]:
    """The walk's points (X, Y, X common mode, Y common mode), the first at the centre."""
    pts = [(0.0, 0.0, CM0, CM0)]
    for which in ("x", "y"):
        for sx, sy in CORNERS:
            for f in _ramp(0.0, 1.0, GRID_STEP / FULL):
                pts.append((sx * FULL * f, sy * FULL * f, CM0, CM0))
            cms = (_ramp(CM0, LOW, STEP) + _ramp(LOW, CM0, STEP) + _ramp(CM0, HIGH, STEP)
                   + _ramp(HIGH, CM0, STEP))
            for cm in cms:
                pts.append((sx * FULL, sy * FULL, cm if which == "x" else CM0,
                            cm if which == "y" else CM0))
            for f in _ramp(1.0, 0.0, GRID_STEP / FULL):
                pts.append((sx * FULL * f, sy * FULL * f, CM0, CM0))
    return [tuple(round(v, 6) for v in p) for p in pts]


def walk_lines() -> str:
    """The deck's four B sources on the path parameter s."""
    pts = walk()
    out = []
    for name, node, col in (("bxd", "xd", 0), ("byd", "yd", 1), ("bxc", "xc", 2), ("byc", "yc", 3)):
        pairs = ", ".join(f"{k},{p[col]:g}" for k, p in enumerate(pts))
        out.append(f"{name} {node} 0 v = pwl(v(s), {pairs})")
    return "\n".join(out) + "\n"


def criteria(v: dict) -> dict:
    """Per sample: product error (mV), worst VCE and worst forward VBC over every npn13G2 (v holds
    the last two as "vce" and "vbc")."""
    for n in NAMES + ["vce", "vbc"]:
        if n not in v:
            raise MeasError(f"missing from the record: {n}")
    err = np.abs(v["out"] - 1.5 - 4.0 * v["xd"] * v["yd"]) * 1e3
    return {"err_mv": err, "vce": v["vce"], "vbc": v["vbc"]}


def margins(err_mv: float, vce: float, vbc: float) -> dict:
    """Each criterion's margin to its limit in its own unit, normalised to volts (80 mV = 80 mV)."""
    return {"err": (ERR_MAX_MV - err_mv) * 1e-3, "vce": VCE_MAX - vce, "vbc": VBC_MAX - vbc}


def table_by_cm(v: dict, which: str) -> list[tuple[float, dict]]:
    """For one input: per common mode of the walk's grid, the worst of each criterion over the
    four corners of the input grid (the other input's common mode at 1.5 V). Every common mode
    must have all four corners, or MeasError."""
    crit = criteria(v)
    cm_col, other = (v["xc"], v["yc"]) if which == "x" else (v["yc"], v["xc"])
    at_corner = (np.abs(np.abs(v["xd"]) - FULL) < 1e-6) & (np.abs(np.abs(v["yd"]) - FULL) < 1e-6)
    sel = at_corner & (np.abs(other - CM0) < 1e-6)
    grid = np.round(np.arange(LOW, HIGH + STEP / 2, STEP), 6)
    rows = []
    for cm in grid:
        m = sel & (np.abs(cm_col - cm) < 1e-6)
        seen = {(int(np.sign(x)), int(np.sign(y))) for x, y in zip(v["xd"][m], v["yd"][m])}
        if seen != set(CORNERS):
            raise MeasError(f"{which} common mode {cm:.3f} V: corners {sorted(seen)} recorded, "
                            "not all four")
        rows.append((float(cm), {"err_mv": float(crit["err_mv"][m].max()),
                                 "vce": float(crit["vce"][m].max()),
                                 "vbc": float(crit["vbc"][m].max())}))
    return rows


def window_ends(rows: list[tuple[float, dict]]) -> tuple[float, str, float, str]:
    """(low end, what limits it, high end, what limits it) from the rows of table_by_cm.

    Walking out from 1.5 V, an end is placed between the last passing and the first failing common
    mode where the first criterion to fail crosses zero margin. 'edge' means the walk ended still
    passing. A failing 1.5 V is an error: there is no window to measure."""
    cms = [cm for cm, _ in rows]
    if not cms or any(b <= a for a, b in zip(cms, cms[1:])):
        raise MeasError("common modes missing or not increasing")
    try:
        i0 = next(i for i, cm in enumerate(cms) if abs(cm - CM0) < 1e-6)
    except StopIteration as exc:
        raise MeasError("no point at 1.5 V") from exc
    marg = [margins(r["err_mv"], r["vce"], r["vbc"]) for _, r in rows]
    if not all(np.isfinite(list(m.values())).all() for m in marg):
        raise MeasError("non-finite figures")
    if min(marg[i0].values()) < 0:
        raise MeasError("the balanced point (1.5 V) itself is outside the rules: "
                        + ", ".join(f"{k} {m:+.3f}" for k, m in marg[i0].items()))

    def end(direction: int) -> tuple[float, str]:
        i = i0
        while 0 <= i + direction < len(rows):
            j = i + direction
            if min(marg[j].values()) < 0:
                # the first criterion to cross its limit between i and j
                best = None
                for k in marg[j]:
                    a, b = marg[i][k], marg[j][k]
                    if b < 0:
                        f = a / (a - b)
                        if best is None or f < best[0]:
                            best = (f, k)
                f, k = best
                return cms[i] + f * (cms[j] - cms[i]), k
            i = j
        return cms[i], "edge"

    lo, lo_by = end(-1)
    hi, hi_by = end(+1)
    return lo, lo_by, hi, hi_by


def post(run: Path) -> None:
    devices = None
    for case in VREF_CASES:
        d = read_columns(run / f"window_{case}.txt", len(NAMES))
        pts = walk()
        if len(d) != len(pts):
            raise MeasError(f"window_{case}.txt: {len(d)} points where the walk has {len(pts)}")
        v = {n: d[:, i + 1] for i, n in enumerate(NAMES)}
        if devices is None:
            devices = npn_devices(*read_deck(run / "run.sp"))
        raw = read_raw(run / f"window_{case}.raw")
        v["vce"], v["vbc"] = npn_worst_per_point(devices, raw)
        if len(v["vce"]) != len(pts):
            raise MeasError(f"window_{case}.raw: {len(v['vce'])} points where the walk has {len(pts)}")
        expect = np.asarray(pts)
        got = np.column_stack([v["xd"], v["yd"], v["xc"], v["yc"]])
        if np.max(np.abs(got - expect)) > 1e-4:
            raise MeasError(f"window_{case}.txt: the recorded walk is not the walk")
        for which in ("x", "y"):
            lo, lo_by, hi, hi_by = window_ends(table_by_cm(v, which))
            print(f"{which}_low_{case}_v = {lo:.3f}")
            print(f"{which}_high_{case}_v = {hi:.3f}")
            print(f"{which}_width_{case}_v = {hi - lo:.3f}")
            print(f"# {which} {case}: low end set by {lo_by}, high end by {hi_by}")


FIG = re.compile(r"^([xy])_(low|high)_(nom|lo|hi)_v = (\S+)$")
WHY = re.compile(r"^# ([xy]) (nom|lo|hi): low end set by (\w+), high end by (\w+)$")
WHY_WORDS = {"err": "error", "vce": "VCE", "vbc": "VBC", "edge": "walk edge"}


def read_log(path: Path) -> dict:
    """The window figures of one run's log: {(input, case): (low, high, low_by, high_by)}."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"{p}: no such file")
    figs, why = {}, {}
    for line in p.read_text(errors="replace").splitlines():
        m = FIG.match(line.strip())
        if m:
            val = float(m.group(4))
            if not np.isfinite(val):
                raise MeasError(f"{p}: non-finite figure in {line!r}")
            figs[(m.group(1), m.group(3), m.group(2))] = val
        m = WHY.match(line.strip())
        if m:
            why[(m.group(1), m.group(2))] = (m.group(3), m.group(4))
    out = {}
    for which in ("x", "y"):
        for case in VREF_CASES:
            try:
                lo, hi = figs[(which, case, "low")], figs[(which, case, "high")]
                lo_by, hi_by = why[(which, case)]
            except KeyError as exc:
                raise MeasError(f"{p}: {which} {case} figures missing") from exc
            if hi < lo:
                raise MeasError(f"{p}: {which} {case}: high end below low end")
            out[(which, case)] = (lo, hi, lo_by, hi_by)
    return out


def table(logs: list[tuple[str, Path]], header: str) -> str:
    """doc/window.md: per input, per corner, the window with VREF nominal, 1 % low and 1 % high,
    and the narrowest of the three."""
    lines = [header.rstrip(), "",
             "| input | corner | VREF nominal | VREF 1 % low | VREF 1 % high | narrowest | "
             "set by (low, high; nominal) |",
             "|---|---|---|---|---|---|---|"]
    for which in ("x", "y"):
        for label, path in logs:
            w = read_log(path)
            cells = []
            for case in VREF_CASES:
                lo, hi, lo_by, hi_by = w[(which, case)]
                mark_lo = "≤ " if lo_by == "edge" else ""
                mark_hi = "≥ " if hi_by == "edge" else ""
                cells.append(f"{mark_lo}{lo:.3f} … {mark_hi}{hi:.3f} V")
            lo_n = max(w[(which, c)][0] for c in VREF_CASES)
            hi_n = min(w[(which, c)][1] for c in VREF_CASES)
            edge_lo = any(w[(which, c)][2] == "edge" and w[(which, c)][0] == lo_n for c in VREF_CASES)
            edge_hi = any(w[(which, c)][3] == "edge" and w[(which, c)][1] == hi_n for c in VREF_CASES)
            nar = (f"{'≤ ' if edge_lo else ''}{lo_n:.3f} … {'≥ ' if edge_hi else ''}{hi_n:.3f} V "
                   f"({1e3 * (hi_n - lo_n):.0f} mV)")
            _, _, lo_by, hi_by = w[(which, "nom")]
            lines.append(f"| {which.upper()} | {label} | " + " | ".join(cells)
                         + f" | {nar} | {WHY_WORDS[lo_by]}, {WHY_WORDS[hi_by]} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> None:
    if argv[1:2] == ["walk"]:
        sys.stdout.write(walk_lines())
    elif argv[1:2] == ["table"]:
        # table HEADER_FILE LABEL=LOG ...
        header = Path(argv[2]).read_text()
        logs = []
        for arg in argv[3:]:
            label, _, path = arg.partition("=")
            if not path:
                raise MeasError(f"expected LABEL=LOG, got {arg!r}")
            logs.append((label, Path(path)))
        if not logs:
            raise MeasError("no logs")
        sys.stdout.write(table(logs, header))
    else:
        post(Path(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasError, KeyError, OSError, ValueError) as exc:
        sys.exit(f"window: {exc}")
