"""Types out the README's table of results from a signoff run's spec/values.csv.

usage: python3 sim/results_table.py build/signoff/tutquad [RUN-NAME [CONFIG]]

One line per row of signoff/tutquad.toml (with its included limits), in the order written there:
the figure, the limit, the value at each corner (the range over the mismatch samples where a row
has them; a row run at another supply names it), the worst and where, the margin, and the source.
signoff names a whole-circuit row "schematic" while any block in it is simulated from its
schematic; where the configuration gives drawn blocks a layout, the source names them as extracted
("extracted tq_xgm, tq_core; schematic rest"), a block's own row on its layout reads "drawn layout
(extracted)", and a bench of one kit device with no block of the project reads so. A row with no value reads "not measured".
"""
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]


def drawn_cells(config: Path) -> list:
    """The cells that the configuration simulates from a layout ([[cell]] entries with one)."""
    cfg = tomllib.loads(config.read_text())
    lib = cfg.get("library", {})
    cells = [c for c in lib.get("cells", [])] if lib.get("layout") else []
    cells += [c["name"] for c in cfg.get("cell", []) if c.get("layout") and c["name"] not in cells]
    return cells


def source_words(netlists: set, drawn: list, figure: str = "") -> str:
    if figure == "model.max_err_mv":
        return "model against " + source_words(netlists, drawn)
    if figure.startswith("model."):
        return "block record of the model bench (schematic)"
    words = {"layout": "drawn layout (extracted)", "configured": "one kit device, no block",
             "schematic": f"extracted {', '.join(drawn)}; schematic rest" if drawn else "schematic"}
    return ", ".join(sorted(words.get(n, n) for n in netlists))


def rows_of(config: Path):
    """The [[spec]] rows of a configuration and of the file it includes (a path from the root)."""
    cfg = tomllib.loads(config.read_text())
    rows = []
    if "include" in cfg:
        rows += tomllib.loads(Path(cfg["include"]).read_text()).get("spec", [])
    return rows + cfg.get("spec", [])


def fmt(x: float) -> str:
    return f"{x:.4g}"


def main(run: Path, name: str, config: Path = Path("signoff/tutquad.toml")) -> None:
    values = {}
    with open(run / "spec" / "values.csv", newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            sys.exit(f"results_table: {run}/spec/values.csv has the columns {reader.fieldnames}")
        for rec in reader:
            float(rec["value"])                  # an unparsed value stops the table
            values.setdefault(rec["row"], []).append(rec)
    drawn = drawn_cells(config)
    print("| row | figure | limit | tt | slow_cold | fast_hot | worst (where) | margin | source |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows_of(config):
        lo, hi, unit = row.get("min"), row.get("max"), row.get("unit", "")
        limit = " ".join(p for p in (f"≥ {lo}" if lo is not None else "",
                                     f"≤ {hi}" if hi is not None else "") if p)
        limit += f" {unit}" + (" (stretch)" if row.get("stretch") else "")
        recs = values.get(row["name"], [])
        if not recs:
            print(f"| {row['name']} | {row['figure']} | {limit} | — | — | — | not measured | — | — |")
            continue
        cells = []
        for c in CORNERS:
            here = [r for r in recs if r["where"].split()[0] == c]
            vals = [float(r["value"]) for r in here]
            if not vals:
                cells.append("—")
            elif len(vals) > 1:
                cells.append(f"{fmt(min(vals))}…{fmt(max(vals))} ({len(vals)} samples)")
            else:
                extra = here[0]["where"][len(c):].strip()
                cells.append(fmt(vals[0]) + (f" ({extra})" if extra else ""))
        allv = [(float(r["value"]), r["where"]) for r in recs]
        if hi is not None and lo is None:
            worst = max(allv)
            margin = hi - worst[0]
        elif lo is not None and hi is None:
            worst = min(allv)
            margin = worst[0] - lo
        else:
            worst = min(allv, key=lambda v: min(v[0] - lo, hi - v[0]))
            margin = min(worst[0] - lo, hi - worst[0])
        source = source_words({r["netlist"] for r in recs}, drawn, row["figure"])
        mark = "" if margin >= 0 else " **missed**"
        print(f"| {row['name']} | {row['figure']} | {limit} | {' | '.join(cells)} | "
              f"{fmt(worst[0])} ({worst[1]}){mark} | {fmt(margin)} {unit} | {source} |")
    print(f"\nSource run: {name}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3, 4):
        sys.exit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2] if len(sys.argv) >= 3 else str(sys.argv[1]),
         Path(sys.argv[3]) if len(sys.argv) == 4 else Path("signoff/tutquad.toml"))
