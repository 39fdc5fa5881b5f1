"""Tests of benches/post/window.py: the input common-mode window's walk, ends and table."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import window as w  # noqa: E402
from meas.tqmeas import MeasError  # noqa: E402
from tests.rawfile import write_raw  # noqa: E402


def record(pts, vce=lambda p: 1.0, vbc=lambda p: 0.0, err_mv=lambda p: 5.0):
    """A synthetic record over the walk's points: the worst VCE, the worst VBC and the product
    error set per point."""
    n = len(pts)
    v = {k: np.zeros(n) for k in w.NAMES + ["vce", "vbc"]}
    for i, p in enumerate(pts):
        xd, yd, xc, yc = p
        v["xd"][i], v["yd"][i], v["xc"][i], v["yc"][i] = p
        v["vce"][i] = vce(p)
        v["vbc"][i] = vbc(p)
        v["out"][i] = 1.5 + 4 * xd * yd + err_mv(p) * 1e-3
    return v


# one npn13G2 under the DUT, emitter on ground: its collector and base levels carry VCE and VBC
DECK = "* window test\nxdut nc nb blk\n.subckt blk C B\nxq C B 0 0 npn13G2 Nx=1\n.ends blk\n.end\n"


def write_record(path, pts, v):
    with open(path, "w") as f:
        for i in range(len(pts)):
            f.write(" ".join(f"{i:.6e} {v[k][i]:.9e}" for k in w.NAMES) + "\n")
    (path.parent / "run.sp").write_text(DECK)
    write_raw(path.with_suffix(".raw"), {"v(v-sweep)": np.arange(len(pts), dtype=float),
                                         "v(nc)": v["vce"], "v(nb)": v["vce"] + v["vbc"]},
              scale="v(v-sweep)")


def lin_rows(vce_slope=1.0, vbc_slope=1.0, err=10.0):
    """Rows with VCE = 1.3 + slope (1.5 - cm) and VBC = 0.1 + slope (cm - 1.5): ends at 1.4 V
    (VCE) and 1.7 V (VBC) for slope 1."""
    cms = np.round(np.arange(w.LOW, w.HIGH + w.STEP / 2, w.STEP), 6)
    return [(float(cm), {"err_mv": err, "vce": 1.3 + vce_slope * (1.5 - cm),
                         "vbc": 0.1 + vbc_slope * (cm - 1.5)}) for cm in cms]


def test_walk_starts_balanced_and_visits_every_corner_at_every_common_mode():
    pts = w.walk()
    assert pts[0] == (0.0, 0.0, 1.5, 1.5)
    cms = np.round(np.arange(w.LOW, w.HIGH + w.STEP / 2, w.STEP), 6)
    for which in (2, 3):
        other = 5 - which
        for sx, sy in w.CORNERS:
            got = {round(p[which], 6) for p in pts
                   if p[0] == sx * 0.5 and p[1] == sy * 0.5 and p[other] == 1.5}
            assert set(cms) <= got
    # steps of at most 125 mV in X and Y and 50 mV in the common modes
    d = np.abs(np.diff(np.asarray(pts), axis=0))
    assert d[:, :2].max() <= 0.125 + 1e-9 and d[:, 2:].max() <= 0.05 + 1e-9


def test_deck_walk_is_the_generated_one():
    deck = (ROOT / "benches" / "window.sp").read_text()
    for line in w.walk_lines().splitlines():
        assert line in deck.splitlines()


def test_criteria_known_answer_and_factor_two():
    pts = [(0.5, 0.5, 1.5, 1.5), (-0.5, 0.5, 1.5, 1.5)]
    v = record(pts, err_mv=lambda p: 0.0)
    c = w.criteria(v)
    assert c["err_mv"] == pytest.approx([0.0, 0.0], abs=1e-6)
    # a scale factor of 2 in place of 4 is an error of 0.5 V at the corners
    v["out"] = 1.5 + 2 * v["xd"] * v["yd"]
    assert w.criteria(v)["err_mv"] == pytest.approx([500.0, 500.0])
    # the sign of the product: OUT = 1.5 - 4XY is 2 V off
    v["out"] = 1.5 - 4 * v["xd"] * v["yd"]
    assert w.criteria(v)["err_mv"] == pytest.approx([2000.0, 2000.0])


def test_ends_known_answer():
    lo, lo_by, hi, hi_by = w.window_ends(lin_rows())
    assert (lo, lo_by) == (pytest.approx(1.4, abs=1e-9), "vce")
    assert (hi, hi_by) == (pytest.approx(1.7, abs=1e-9), "vbc")


def test_ends_catch_a_factor_of_two():
    lo, _, hi, _ = w.window_ends(lin_rows(vce_slope=2.0, vbc_slope=2.0))
    assert lo == pytest.approx(1.45, abs=1e-9) and hi == pytest.approx(1.6, abs=1e-9)


def test_error_limit_is_80_mv():
    rows = lin_rows(vce_slope=0.0, vbc_slope=0.0)
    rows = [(cm, dict(r, err_mv=40.0 + 400.0 * abs(cm - 1.5))) for cm, r in rows]
    lo, lo_by, hi, hi_by = w.window_ends(rows)
    assert (lo, lo_by, hi, hi_by) == (pytest.approx(1.4), "err", pytest.approx(1.6), "err")


def test_edge_when_the_walk_ends_passing():
    rows = lin_rows(vce_slope=0.0, vbc_slope=0.0)
    assert w.window_ends(rows) == (pytest.approx(w.LOW), "edge", pytest.approx(w.HIGH), "edge")


@pytest.mark.parametrize("first", ["vce", "vbc"])
def test_first_criterion_to_fail_wins_in_either_order(first):
    # both fail below 1.5 V; the one that crosses its limit first (1.3 V) sets the end, the
    # other would cross at 1.1 V
    rows = lin_rows(vce_slope=0.0, vbc_slope=0.0)
    out = []
    for cm, r in rows:
        r = dict(r)
        if cm < 1.5:
            early, late = 1.0 * (1.5 - cm), 0.5 * (1.5 - cm)
            r["vce"] = 1.2 + (early if first == "vce" else late)
            r["vbc"] = 0.1 + (early if first == "vbc" else late)
        out.append((cm, r))
    lo, lo_by, _, _ = w.window_ends(out)
    assert lo_by == first and lo == pytest.approx(1.3, abs=1e-9)


@pytest.mark.parametrize("bad", [(1, 1), (-1, -1)])
def test_worst_corner_taken_in_either_order(bad):
    pts = w.walk()
    v = record(pts, vce=lambda p: 1.45 if (np.sign(p[0]), np.sign(p[1])) == bad
               and p[2] <= 1.3 + 1e-9 else 1.0)
    rows = dict(w.table_by_cm(v, "x"))
    assert rows[1.3]["vce"] == pytest.approx(1.45)
    assert rows[1.35]["vce"] == pytest.approx(1.0)
    lo, lo_by, hi, hi_by = w.window_ends(w.table_by_cm(v, "x"))
    assert lo_by == "vce" and 1.3 < lo < 1.35
    assert hi_by == "edge"
    # the Y walk does not see the X common mode's excursion
    assert w.window_ends(w.table_by_cm(v, "y"))[1] == "edge"


def test_missing_corner_fails():
    pts = [p for p in w.walk() if not (p[0] == 0.5 and p[1] == -0.5 and p[2] == 1.3)]
    v = record(pts)
    with pytest.raises(MeasError, match="not all four"):
        w.table_by_cm(v, "x")


def test_balanced_point_outside_the_rules_fails():
    rows = lin_rows(vce_slope=0.0)
    rows = [(cm, dict(r, vce=1.5)) for cm, r in rows]
    with pytest.raises(MeasError, match="balanced point"):
        w.window_ends(rows)


def test_non_finite_and_unordered_fail():
    rows = lin_rows()
    bad = [(cm, dict(r, err_mv=float("nan"))) for cm, r in rows]
    with pytest.raises(MeasError):
        w.window_ends(bad)
    with pytest.raises(MeasError):
        w.window_ends(list(reversed(rows)))


def test_post_reads_three_records(tmp_path, capsys):
    pts = w.walk()
    v = record(pts, vce=lambda p: 1.3 + (1.5 - p[2]), vbc=lambda p: 0.1 + (p[3] - 1.5))
    for case in w.VREF_CASES:
        write_record(tmp_path / f"window_{case}.txt", pts, v)
    w.post(tmp_path)
    out = capsys.readouterr().out
    assert "x_low_nom_v = 1.400" in out and "x_high_nom_v = 1.800" in out
    assert "y_low_hi_v = 1.200" in out and "y_high_hi_v = 1.700" in out
    log = tmp_path / "run.log"
    log.write_text(out)
    got = w.read_log(log)
    assert got[("x", "nom")] == (1.4, 1.8, "vce", "edge")
    md = w.table([("tt", log)], "# window\n")
    assert "| X | tt | 1.400 … ≥ 1.800 V |" in md


def test_post_fails_on_missing_garbled_or_short_records(tmp_path):
    pts = w.walk()
    v = record(pts)
    with pytest.raises(MeasError, match="no such file"):
        w.post(tmp_path)
    for case in w.VREF_CASES:
        write_record(tmp_path / f"window_{case}.txt", pts, v)
    p = tmp_path / "window_lo.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasError, match="points where the walk has"):
        w.post(tmp_path)
    p.write_text("\n".join(lines[:5] + ["1.0 garbled"] + lines[6:]) + "\n")
    with pytest.raises(MeasError):
        w.post(tmp_path)


def test_read_log_fails_on_missing_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x_low_nom_v = 1.400\n")
    with pytest.raises(MeasError, match="missing"):
        w.read_log(log)
    with pytest.raises(MeasError, match="no such file"):
        w.read_log(tmp_path / "none.log")
