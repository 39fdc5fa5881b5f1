"""layout/rules.py on small GDS files typed out at test time by tests/cases/gen_rules_gds.py."""
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import gen_rules_gds  # noqa: E402
import rules  # noqa: E402


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return gen_rules_gds.write_all(tmp_path_factory.mktemp("rules"))


def lines(path):
    out = io.StringIO()
    count = rules.check(path, out=out)
    return count, {line.split()[1].rstrip(":"): line for line in out.getvalue().splitlines()}


def counts(path):
    count, by_rule = lines(path)
    return count, {rule: int(line.split()[2]) for rule, line in by_rule.items()}


def flagged(path):
    """Rules with any violation."""
    return {rule for rule, n in counts(path)[1].items() if n}


def run_cli(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True)


# clean and each rule violated

def test_clean_passes(cases):
    count, by_rule = counts(cases["clean"])
    assert count == 0
    assert set(by_rule) == ({"LU.b"} | {rule[0] for rule in rules.WIDE_RULES}
                            | {rule[0] for rule in rules.VIA_COVER})
    _, text = lines(cases["clean"])
    assert "each of 1 Via1 wholly inside Metal1 and Metal2" in text["Via1.cover"]
    assert "each of 1 TopVia1 wholly inside Metal5 and TopMetal1" in text["TopVia1.cover"]
    assert run_cli(cases["clean"]).returncode == 0


@pytest.mark.parametrize("case, rule", [
    ("lub_fail", "LU.b"),
    ("lub_no_tie", "LU.b"),
    ("m1_fail", "M1.e"),
    ("m1_notch", "M1.e"),
    ("m1_ring", "M1.e"),
    ("m2_fail", "M2.e"),
    ("m5_fail", "M5.e"),
    ("long_fail", "M2.f"),
    ("m1_long_fail", "M1.f"),
    ("tm2_fail", "TM2.bR"),
    ("via_half", "Via1.cover"),
    ("tv1_beside", "TopVia1.cover"),
    ("tv2_no_metal", "TopVia2.cover"),
])
def test_each_violation_caught(cases, case, rule):
    assert flagged(cases[case]) == {rule}
    result = run_cli(cases[case])
    assert result.returncode != 0
    assert "rules: FAIL" in result.stdout


# just inside and just outside each limit

@pytest.mark.parametrize("inside, outside, rule", [
    ("lub_inside", "lub_outside", "LU.b"),
    ("m1_space_inside", "m1_space_outside", "M1.e"),
    ("m1_width_inside", "m1_width_outside", "M1.e"),
    ("m1_run_inside", "m1_run_outside", "M1.e"),
    ("m2_space_inside", "m2_space_outside", "M2.e"),
    ("m2_width_inside", "m2_width_outside", "M2.e"),
    ("long_space_inside", "long_fail", "M2.f"),
    ("long_width_inside", "long_width_outside", "M2.f"),
    ("long_run_inside", "long_fail", "M2.f"),
    ("tm2_space_inside", "tm2_space_outside", "TM2.bR"),
    ("tm2_run_inside", "tm2_run_outside", "TM2.bR"),
    ("tm2_width_inside", "tm2_fail", "TM2.bR"),
    ("via_inside", "via_outside", "Via1.cover"),
])
def test_limits(cases, inside, outside, rule):
    assert flagged(cases[inside]) == set()
    assert flagged(cases[outside]) == {rule}


# known answers: the worst place and its figure

def test_worst_space_and_place(cases):
    _, by_rule = lines(cases["m1_fail"])
    assert "worst 0.180 um over a 2.000 um run at (1.000, 0.590)" in by_rule["M1.e"]
    _, by_rule = lines(cases["tm2_fail"])
    assert "worst 3.000 um over a 60.000 um run at (30.000, 7.500)" in by_rule["TM2.bR"]


def test_via_cover_known_answers(cases):
    count, by_rule = lines(cases["via_half"])
    assert count == 1
    assert "worst 0.0200 of 0.0400 um2 outside Metal2, via at (1.000, 0.500)" in by_rule["Via1.cover"]
    count, by_rule = lines(cases["tv1_beside"])
    assert count == 2                            # two of the four vias, not four, not one
    assert "worst 0.1764 of 0.1764 um2 outside Metal5" in by_rule["TopVia1.cover"]
    assert "each of 4 TopVia1" in by_rule["TopVia1.cover"]
    count, by_rule = lines(cases["tv2_no_metal"])
    assert "worst 0.8100 of 0.8100 um2 outside TopMetal2" in by_rule["TopVia2.cover"]
    count, by_rule = lines(cases["via_outside"])
    assert "worst 0.0002 of 0.0400 um2 outside Metal1, via at (0.901, 0.500)" in by_rule["Via1.cover"]


@pytest.mark.parametrize("case, place", [("via_order_a", "(1.050, 5.500)"),
                                         ("via_order_b", "(1.050, 0.500)")])
def test_worst_via_either_order(cases, case, place):
    count, by_rule = lines(cases[case])
    assert count == 2
    assert f"worst 0.0300 of 0.0400 um2 outside Metal2, via at {place}" in by_rule["Via1.cover"]


def test_farthest_n_plus(cases):
    _, by_rule = lines(cases["lub_fail"])
    assert "farthest N+ 25.000 um from a substrate tie, at (25.780, 0.780)" in by_rule["LU.b"]
    _, by_rule = lines(cases["clean"])
    assert "farthest N+ 3.228 um" in by_rule["LU.b"]


@pytest.mark.parametrize("case", ["m1_order_a", "m1_order_b"])
def test_worst_gap_either_order(cases, case):
    count, by_rule = lines(cases[case])
    assert count == 2
    assert "worst 0.180 um" in by_rule["M1.e"]


@pytest.mark.parametrize("case, place", [("lub_order_a", "(-31.000, 0.780)"),
                                         ("lub_order_b", "(31.780, 0.780)")])
def test_farthest_either_order(cases, case, place):
    count, by_rule = lines(cases[case])
    assert count == 2
    assert f"farthest N+ 31.000 um from a substrate tie, at {place}" in by_rule["LU.b"]


def test_n_plus_in_wells_or_under_psd_not_counted(cases):
    assert flagged(cases["lub_wells"]) == set()
    assert flagged(cases["lub_psd"]) == set()
    _, by_rule = lines(cases["lub_wells"])
    assert "no N+ active outside a well" in by_rule["LU.b"]


# missing, unreadable, without its top cell

def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "tq_xgm.gds")
    assert result.returncode != 0
    assert "no such file" in result.stdout
    with pytest.raises(rules.RuleInputError):
        rules.check(tmp_path / "tq_xgm.gds")


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n" * 20, "cut"])
def test_unreadable_file_fails(cases, tmp_path, content):
    if content == "cut":
        whole = cases["clean"].read_bytes()
        content = whole[: len(whole) // 2]
    path = tmp_path / "clean.gds"
    path.write_bytes(content)
    result = run_cli(path)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stdout or "no top cell" in result.stdout


def test_wrong_top_cell_fails(cases):
    result = run_cli(f"{cases['clean']}:tq_core")
    assert result.returncode != 0
    assert "no top cell tq_core" in result.stdout
    assert run_cli(f"{cases['clean']}:clean").returncode == 0


def test_one_bad_file_fails_the_run(cases, tmp_path):
    result = run_cli(cases["clean"], tmp_path / "tq_core.gds")
    assert result.returncode != 0
    assert "clean LU.b: 0 violations" in result.stdout


# the kit's own cells

PDK_ROOT = os.environ.get("PDK_ROOT", "")
KIT = Path(PDK_ROOT) / gen_rules_gds.KIT_GDS


@pytest.mark.skipif(not KIT.is_file(), reason="the kit's sg13g2_pr.gds is not on this machine")
def test_kit_npn13g2_with_ptap(tmp_path):
    # the collector contact's Activ (x -0.925..0.925, y 0.98..1.28) is the cell's only N+; the
    # cell's own pSD/Activ ring (inner edge at y = 3.08) ties it: 3.08 - 0.98 = 2.10 um
    count, by_rule = lines(gen_rules_gds.write_kit_npn(tmp_path, PDK_ROOT))
    assert count == 0
    assert "farthest N+ 2.100 um from a substrate tie" in by_rule["LU.b"]
    count, by_rule = lines(gen_rules_gds.write_kit_npn(tmp_path, PDK_ROOT, far_n_plus=True))
    assert count == 1
    assert "LU.b: 1 violations; farthest N+ 36.720 um" in by_rule["LU.b"]
