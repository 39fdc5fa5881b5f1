"""Known-answer cases for the layout's wire figures (layout/wires.py, layout/draw.py)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import draw  # noqa: E402
import wires  # noqa: E402

CASES = ROOT / "tests" / "cases"


def feed_case(name, path=CASES / "layout_feed.json"):
    case = json.loads(Path(path).read_text())[name]
    buses = {}
    for key, value in case["buses"].items():
        row, net = key.split(",")
        buses[(int(row), net)] = tuple(value)
    spines = {net: tuple(value) for net, value in case["spines"].items()}
    return case["units"], buses, spines, case["skew_uv"]


# wire resistance

def test_segment_and_vias():
    # 10 um of 1 um Metal1 at 0.110 Ohm/sq, 4 Via1 of 9 Ohm in parallel
    assert wires.segment_ohm("M1", 10, 1) == pytest.approx(1.10)
    assert wires.path_ohm([("M2", 20, 2)], [("V1", 4)]) == pytest.approx(0.88 + 2.25)


@pytest.mark.parametrize("args", [("M9", 1, 1), ("M1", 1, 0), ("M1", -1, 1), ("M1", 1, -2)])
def test_segment_garbled(args):
    with pytest.raises(ValueError):
        wires.segment_ohm(*args)


@pytest.mark.parametrize("via", [("V1", 0), ("V1", 1.5), ("V7", 1)])
def test_via_garbled(via):
    with pytest.raises(ValueError):
        wires.via_ohm(*via)


# drops along a bus

def test_bus_one_side():
    # taps 1 mA at 1 um and at 2 um from the feed, 1 Ohm/um: 2 mV and 3 mV
    assert wires.bus_drops([(1, 1e-3), (2, 1e-3)], 0, 1.0) == pytest.approx([2e-3, 3e-3])
    # the order of the taps does not matter
    assert wires.bus_drops([(2, 1e-3), (1, 1e-3)], 0, 1.0) == pytest.approx([3e-3, 2e-3])


def test_bus_two_sides():
    # a tap on each side of the feed carries only its own current
    assert wires.bus_drops([(-1, 1e-3), (2, 2e-3)], 0, 0.5) == pytest.approx([0.5e-3, 2e-3])


def test_bus_garbled():
    with pytest.raises(ValueError):
        wires.bus_drops([(1, -1e-3)], 0, 1.0)
    with pytest.raises(ValueError):
        wires.bus_drops([(1, 1e-3)], 0, 0.0)


@pytest.mark.parametrize("name", ["one_end_fed", "one_end_fed_base", "centre_fed", "spine"])
def test_vbe_skew_cases(name):
    units, buses, spines, want = feed_case(name)
    assert wires.vbe_skew(units, buses, spines) * 1e6 == pytest.approx(want, abs=1e-6)


def test_vbe_skew_sign():
    # OP and ON swapped: the same skew with the other sign
    units, buses, spines, want = feed_case("one_end_fed")
    for u in units:
        u["side"] = "ON" if u["side"] == "OP" else "OP"
    assert wires.vbe_skew(units, buses, spines) * 1e6 == pytest.approx(-want)


def test_vbe_skew_missing_track():
    units, buses, spines, _ = feed_case("one_end_fed")
    del buses[(0, "B")]
    with pytest.raises(ValueError):
        wires.vbe_skew(units, buses, spines)
    units, buses, spines, _ = feed_case("one_end_fed")
    del spines["E"]
    with pytest.raises(ValueError):
        wires.vbe_skew(units, buses, spines)


def test_feed_case_garbled_and_missing():
    with pytest.raises(json.JSONDecodeError):
        feed_case("one_end_fed", CASES / "layout_feed_garbled.json")
    with pytest.raises(FileNotFoundError):
        feed_case("one_end_fed", CASES / "no_such_case.json")


# the resistor bank's links

def test_link_plan_core_order():
    order = ["dummy", "RY", "RY", "RLA", "RLB", "RLB", "RLA", "RLA", "RLB", "RY", "RY", "dummy"]
    strings = {"RY": {"first": "R", "nets": ("YEA", "YEB")},
               "RLA": {"first": "R", "nets": ("VDD", "OP")},
               "RLB": {"first": "R", "nets": ("VDD", "ON")}}
    rows, plan, at_end = draw.link_plan(order, strings)
    assert plan["RY"] == [("R", 1, 2), ("L", 2, 9), ("R", 9, 10)]
    assert plan["RLA"] == [("R", 3, 6), ("L", 6, 7)]
    # nesting at the left end: 6-7 adjacent, 5-8 round it, 2-9 round both
    assert [draw.depth(at_end["L"], a, b) for a, b in [(6, 7), (5, 8), (2, 9)]] == [0, 1, 2]


def test_link_plan_crossing():
    # A at rows 0, 2 and B at rows 1, 3, both first linked at the right end: the links cross
    with pytest.raises(ValueError):
        draw.link_plan(["A", "B", "A", "B"], {"A": {"first": "R", "nets": ("a", "b")},
                                              "B": {"first": "R", "nets": ("c", "d")}})


# the netlist check of the command bench

def test_netlist_devices():
    n = draw.netlist_devices(CASES / "layout_netlist.spice", "tq_core")
    assert n == {"npn13G2": 3, "rsil": 2}
    assert draw.netlist_devices(CASES / "layout_netlist.spice", "other") == {"npn13G2": 1,
                                                                              "rsil": 1}


def test_netlist_devices_garbled_and_missing():
    with pytest.raises(SystemExit):
        draw.netlist_devices(CASES / "layout_netlist_garbled.spice", "tq_core")
    with pytest.raises(SystemExit):
        draw.netlist_devices(CASES / "layout_netlist.spice", "tq_xgm")
    with pytest.raises(FileNotFoundError):
        draw.netlist_devices(CASES / "no_such_netlist.spice", "tq_core")


# leads against their string

def test_lead_pct_known_geometry():
    # 100 um of 2 um Metal5 (4.4 Ohm) and 4 Via4 (2.25 Ohm), then 10 um of 1 um Metal4 (0.88 Ohm):
    # 7.53 Ohm against a 7530 Ohm string
    leads = [([("M5", 100, 2)], [("V4", 4)]), ([("M4", 10, 1)], [])]
    assert wires.lead_pct(leads, 7530.0) == pytest.approx(0.1, rel=1e-9)
    assert wires.lead_pct(leads[:1], 6650.0) == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("leads, string", [([], 1000.0), ([([("M4", 10, 1)], [])], 0.0),
                                           ([([("M4", 10, 1)], [])], -5.0),
                                           ([([("M7", 10, 1)], [])], 1000.0),
                                           ([([("M4", 10, 1)], [("V4", 0)])], 1000.0)])
def test_lead_pct_garbled(leads, string):
    with pytest.raises(ValueError):
        wires.lead_pct(leads, string)
