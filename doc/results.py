#!/usr/bin/env python3
# =============================================================================
# results.py    Types out the datasheet's tables from a sign-off run
# =============================================================================
"""Usage: python3 doc/results.py RUN_FOLDER LABEL

Writes doc/results.rst, doc/power.rst and doc/ready.rst.

RUN_FOLDER is the out folder of `signoff run signoff/melquad.toml` (it holds
spec/values.csv and each run's logs), and LABEL names that run in the tables.
Every row of the configuration must have figures in the run, and every corner
must have printed its supply and ready figures, or the script fails."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from melquad.mismatch import read_figures

CONFIG  = ROOT / "signoff" / "melquad.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")

# where each bench's figures come from
SOURCE = {
    "osc_1m":       "extracted core, whole circuit",
    "osc_4m":       "extracted core, whole circuit",
    "range_switch": "extracted core, whole circuit",
    "ccii_port":    "extracted core",
    "ccii_ring":    "extracted core",
    "ccii_loop":    "extracted core",
    "cm_rail_loop": "schematic",
    "bias_start":   "schematic, extracted core load",
    "zservo_port":  "schematic",
    "squarer":      "schematic",
    "model":        "model, extracted core",
    "logic_bench":  "RTL, Icarus",
    "logic_flow":   "routed block, OpenROAD",
}


class ResultsError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def configuration():
    """Every [[spec]] row of the configuration and of the files it includes."""
    rows = []
    def read(path):
        data = tomllib.loads(path.read_text())
        if "include" in data:
            read(ROOT / data["include"])
        rows.extend(data.get("spec", []))
    read(CONFIG)
    return rows


def values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise ResultsError(f"{path} does not exist")
    table = {}
    with path.open() as file:
        for record in csv.DictReader(file):
            table.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"]))
    return table


def printed(run, bench, corner, names):
    """Figures that one bench's run printed at one corner."""
    folder = Path(run) / "spec" / bench / corner
    figures = read_figures(folder)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ResultsError(f"{folder} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# -----------------------------------------------------------------------------
# Formatting
# -----------------------------------------------------------------------------

def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    if magnitude >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def limit(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    kind = " (stretch)" if row.get("stretch") else ""
    return f"{text} {unit}".strip() + kind


def corner_cells(entries):
    cells = []
    for corner in CORNERS:
        found = [value for where, value, _ in entries if where == corner]
        cells.append(number(found[0]) if found else "tt only")
    return cells


def sample_cell(entries):
    numbers = [value for _, value, _ in entries]
    where = entries[0][0]
    if "3sigma" in where:
        return f"{number(min(numbers))} and {number(max(numbers))} ({where})"
    return f"{number(min(numbers))} to {number(max(numbers))} over {len(entries)} samples"


def list_table(title, header, widths, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def results_table(run, label):
    table = values(run)
    rows = []
    for row in configuration():
        name = row["name"]
        if name not in table:
            raise ResultsError(f"row {name} has no figure in {run}")
        entries = table[name]
        bench = row["figure"].split(".")[0]
        if "samples" in row:
            cells = [sample_cell(entries), "tt only", "tt only"]
        else:
            cells = corner_cells(entries)
        rows.append([f"{name}", row.get("about", ""), limit(row)] + cells
                    + [SOURCE.get(bench, bench)])
    header = ["Row", "Parameter", "Limit", "tt", "slow_cold", "fast_hot", "Source"]
    return list_table(f"Results of {label}", header, [14, 30, 12, 10, 10, 10, 14], rows)


def power_table(run, label):
    rows = []
    for bench, name in (("osc_1m", "1 MHz"), ("osc_4m", "4 MHz")):
        for corner in CORNERS:
            current, power = printed(run, bench, corner, ("supply_ma", "power_mw"))
            rows.append([name, corner, number(current), number(power)])
    header = ["Range", "Corner", "Supply current (mA)", "Power (mW)"]
    return list_table(f"Supply at each corner, {label}", header, [20, 20, 30, 30], rows)


def ready_table(run, label):
    rows = []
    for bench, name in (("osc_1m", "1 MHz"), ("osc_4m", "4 MHz")):
        for corner in CORNERS:
            settle, ready, lag = printed(run, bench, corner,
                                         ("settle_us", "ready_us", "clk_lag_deg"))
            rows.append([name, corner, number(settle), number(ready), number(lag)])
    header = ["Range", "Corner", "Amplitude settled (us)", "ready rises (us)",
              "clk_i lag behind I (deg)"]
    return list_table(f"Start-up and clock at each corner, {label}", header,
                      [14, 16, 24, 22, 24], rows)


BANNER = ("=" * 75, "Generated by doc/results.py, not edited by hand")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, label = argv[1], argv[2]
    try:
        tables = {
            "results.rst": results_table(run, label),
            "power.rst":   power_table(run, label),
            "ready.rst":   ready_table(run, label),
        }
    except (ResultsError, OSError, ValueError, KeyError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    for name, table in tables.items():
        head = [f".. {BANNER[0]}", f".. {name:<20} {BANNER[1]}", f".. {BANNER[0]}", ""]
        (ROOT / "doc" / name).write_text("\n".join(head) + table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
