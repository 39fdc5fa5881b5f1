"""benches/gen_walks.py: the walks typed into the DC decks are the generator's, one input at a time."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_walks  # noqa: E402


def test_decks_hold_the_generated_walks():
    for deck, wp in gen_walks.WALKS.items():
        pts = gen_walks.walk(wp)
        text = (ROOT / "benches" / deck).read_text()
        assert gen_walks.pwl("bxd xd", [p[0] for p in pts]) in text, deck
        assert gen_walks.pwl("byd yd", [p[1] for p in pts]) in text, deck


def test_walk_counts_and_steps():
    counts = {d: len(gen_walks.walk(w)) for d, w in gen_walks.WALKS.items()}
    assert counts == {"grid.sp": 85, "scale.sp": 29, "headroom.sp": 37}
    grid = gen_walks.walk(gen_walks.WALKS["grid.sp"])
    assert {(x, y) for x in [i * 0.125 - 0.5 for i in range(9)]
            for y in [i * 0.125 - 0.5 for i in range(9)]} <= set(grid)
    for a, b in zip(grid, grid[1:]):
        assert abs(a[0] - b[0]) + abs(a[1] - b[1]) == pytest.approx(0.125)


def test_diagonal_waypoint_refused():
    with pytest.raises(ValueError, match="more than one input"):
        gen_walks.walk([(0.0, 0.0), (0.5, 0.5)])


def test_staircase_decks_hold_the_generated_staircase():
    for deck in gen_walks.STAIRS:
        n = len(gen_walks.walk(gen_walks.WALKS[deck]))
        assert gen_walks.staircase(n) in (ROOT / "benches" / deck).read_text(), deck


def test_staircase_reaches_each_point_once_a_hold():
    line = gen_walks.staircase(3)
    assert line == "vs s 0 pwl(0 0 20u 0 25u 1 40u 1 45u 2 60u 2)"


def test_chain_deck_holds_the_generated_walk():
    pts = gen_walks.walk(gen_walks.CHAIN, gen_walks.CHAIN_STEP)
    assert len(pts) == 27 and len(set(pts)) == 27
    for a, b in zip(pts, pts[1:]):
        assert sum(abs(u - v) for u, v in zip(a, b)) == pytest.approx(0.5)
    text = (ROOT / "benches" / "chain.sp").read_text()
    for k, src in enumerate(gen_walks.CHAIN_SOURCES):
        assert gen_walks.pwl(src, [p[k] for p in pts]) in text, src
    assert gen_walks.staircase(27) in text


def test_two_inputs_at_once_refused_in_three_dimensions():
    with pytest.raises(ValueError, match="more than one input"):
        gen_walks.walk([(0.0, 0.0, 0.0), (0.5, 0.0, 0.5)], 0.5)
