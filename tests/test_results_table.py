"""sim/results_table.py: the worst value and its margin per row, in either order of the records."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sim"))
import results_table  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "err"
figure = "dc.err_mv"
max = 40
unit = "mV"

[[spec]]
name = "k"
figure = "dc.k"
min = 3.8
max = 4.2
unit = "/V"

[[spec]]
name = "model"
figure = "model.err"
max = 20
unit = "mV"
"""


def table(tmp_path, recs, capsys):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "spec").mkdir(exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(r) + ",schematic" for r in recs]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    results_table.main(tmp_path, "run", tmp_path / "c.toml")
    out = capsys.readouterr().out
    return {line.split("|")[1].strip(): line for line in out.splitlines() if line.startswith("| ")}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_margin_either_order(tmp_path, capsys, order):
    recs = [("gain", "tt", "60", "dB"), ("gain", "slow_cold", "52", "dB"),
            ("err", "tt", "10", "mV"), ("err", "fast_hot", "45", "mV"),
            ("k", "tt", "4.0", "/V"), ("k", "slow_cold", "4.15", "/V"),
            ("k", "fast_hot", "3.9", "/V")][::order]
    t = table(tmp_path, recs, capsys)
    assert "52 (slow_cold)" in t["gain"] and "| 2 dB |" in t["gain"]
    assert "45 (fast_hot) **missed**" in t["err"] and "| -5 mV |" in t["err"]
    assert "4.15 (slow_cold)" in t["k"] and "| 0.05 /V |" in t["k"]      # nearer the max
    assert "not measured" in t["model"]


def test_garbled_value_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        table(tmp_path, [("gain", "tt", "6x0", "dB")], capsys)


def test_missing_values_file_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "sim" / "results_table.py"), str(tmp_path)],
                       capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert r.returncode != 0 and "values.csv" in r.stderr


def test_source_names_the_drawn_blocks(tmp_path):
    rt = results_table
    cfg = tmp_path / "c.toml"
    cfg.write_text('[library]\ncells = ["a", "b"]\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
    assert rt.drawn_cells(cfg) == ["b"]
    assert rt.source_words({"schematic"}, ["b"]) == "extracted b; schematic rest"
    assert rt.source_words({"layout"}, []) == "drawn layout (extracted)"
    cfg.write_text('[library]\ncells = ["a"]\nlayout = "x/{cell}.gds"\n')
    assert rt.drawn_cells(cfg) == ["a"]


def test_source_of_the_model_rows():
    assert results_table.source_words({"schematic"}, ["b"], "model.max_err_mv") == "model against extracted b; schematic rest"
    assert results_table.source_words({"schematic"}, ["b"], "model.vmid_v") == "block record of the model bench (schematic)"
    assert results_table.source_words({"schematic"}, ["b"], "grid.err_mv") == "extracted b; schematic rest"
