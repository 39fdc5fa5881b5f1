"""sim/crossings.py: the corner lines it writes into a block bench, and the figures it reads back."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import crossings  # noqa: E402

STANDALONE = """* bench with its own corner header
.param vdd=3.3 cvd=0.3
.temp 27
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../ip/tq_amp.spice
vdd vdd 0 {vdd}
.end
"""

FOR_SIGNOFF = """* bench that takes supply and temperature from signoff
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
vdd vdd 0 {vdd}
.end
"""


def lines(text, tmp_path, corner):
    deck = tmp_path / "bench.sp"
    deck.write_text(text)
    return crossings.deck_for(deck, corner).splitlines()


def test_standalone_header_set(tmp_path):
    out = lines(STANDALONE, tmp_path, "cold_passives")
    assert ".param vdd=3.3 cvd=0.3" in out
    assert ".temp -40" in out and ".temp 27" not in out
    assert ".lib cornerMOShv.lib mos_ss" in out
    assert ".lib cornerHBT.lib hbt_wcs" in out
    assert ".lib cornerRES.lib res_bcs" in out          # passives opposite the transistors
    assert ".lib cornerCAP.lib cap_bcs" in out
    assert f".include {ROOT / 'ip/tq_amp.spice'}" in out
    assert sum(line.startswith(".temp") for line in out) == 1


def test_hot_low_supply(tmp_path):
    out = lines(STANDALONE, tmp_path, "hot_3v3")
    assert ".param vdd=3.3 cvd=0.3" in out and ".temp 105" in out
    out = lines(STANDALONE, tmp_path, "cold_3v6")
    assert ".param vdd=3.6 cvd=0.3" in out and ".temp -40" in out
    out = lines(STANDALONE, tmp_path, "hot_passives")
    assert ".lib cornerMOShv.lib mos_ff" in out and ".lib cornerRES.lib res_wcs" in out


def test_header_added_after_title(tmp_path):
    out = lines(FOR_SIGNOFF, tmp_path, "cold_3v6")
    assert out[0].startswith("* bench that takes")
    assert out[1:3] == [".param vdd=3.6", ".temp -40"]
    assert sum(line.startswith(".param vdd") for line in out) == 1


def test_figures_read():
    log = "ngspice banner\na0_db               =  8.676650e+01\npm_vi_deg = 71.2\nnote = none\n  x = 1"
    assert crossings.figures(log) == {"a0_db": 86.7665, "pm_vi_deg": 71.2, "x": 1.0}
    assert crossings.figures("") == {}
    assert crossings.figures("Error: no such vector\nmeas failed!") == {}


def test_every_block_has_a_bench():
    for bench in crossings.BENCHES.values():
        assert (ROOT / "benches" / "blocks" / f"{bench}.sp").is_file()
    assert set(crossings.CORNERS) == {"cold_3v6", "hot_3v3", "cold_passives", "hot_passives"}
