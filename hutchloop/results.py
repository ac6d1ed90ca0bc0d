# ----------------------------------------------------------------------------
# results.py  the datasheet's table of results at every corner
# ----------------------------------------------------------------------------
"""Write the datasheet's results table from a sign-off run:

    python3 -m hutchloop.results [--run build/signoff/hutchloop/spec] [--datasheet doc/datasheet.md]

The table replaces the lines between the datasheet's two marker lines. Each
cell is the figure nearest the row's limit at that corner, over the run's
inputs and mismatch samples. A missing or unreadable input fails.
"""

import argparse
import csv
import math
import pathlib
import sys
import tomllib

from .waves import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
# Where each bench's figures come from: the drawn leaves (ota1, integ1_rc,
# ota2, integ2_rc, sumnet, refdiv) are extracted wherever a bench holds them
# (signoff/hutchloop.toml, [[cell]]); the comparator path is drawn in none.
SOURCES = {
    "dc": "extracted leaves", "startup": "extracted leaves", "tau": "extracted leaves",
    "tau_startup": "extracted leaves", "tau_nom": "extracted leaves", "ota1": "extracted leaves",
    "ota1_offset": "extracted leaves", "ota1_startup": "extracted leaves",
    "noise": "extracted leaves", "model": "model, blocks on the extracted leaves",
    "model_match": "model, blocks on the extracted leaves",
    "ota2": "extracted leaves", "ota2_startup": "extracted leaves",
    "cmp": "comparator and mux from their schematics, refdiv extracted",
    "cmp_trip": "comparator and mux from their schematics, refdiv extracted", "dac": "schematic",
    "sumrc": "sumnet extracted, mux and comparator from their schematics",
    "fsm_cosim": "schematic, FSM in d_cosim",
    "fsm": "RTL in Icarus", "flow": "routed netlist (OpenROAD), Icarus for the bench",
}
BEGIN = "<!-- results: written by `make plots` (hutchloop/results.py) from the run's spec/values.csv -->"
END = "<!-- end of results -->"


def read_rows(configs):
    """Every [[spec]] row of the configurations, by name, in file order."""
    rows = {}
    for path in configs:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    return rows


def read_values(path):
    """row -> list of (corner, value, netlist) from signoff's values.csv."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                corner = record["where"].split()[0].rstrip(",")
                entry = (corner, value, record["netlist"])
            except (KeyError, TypeError, ValueError, IndexError, AttributeError):
                raise MeasureError(f"{path}: unreadable line {record}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {record['row']} is not finite")
            values.setdefault(record["row"], []).append(entry)
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def nearest_limit(values, low=None, high=None):
    """The value with the least margin to its limits; with no limit, None."""
    if low is not None and high is not None:
        return min(values, key=lambda v: min(v - low, high - v))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    return None


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def cell(values, spec):
    """The figure of one corner: nearest the limit, or the range of a reported row."""
    if not values:
        return "-"
    pick = nearest_limit(values, spec.get("min"), spec.get("max"))
    if pick is None:
        text = f"{min(values):.4g} to {max(values):.4g}" if len(values) > 1 else f"{values[0]:.4g}"
    else:
        text = f"{pick:.4g}"
    if spec.get("statistic"):
        text += f" ({spec['statistic']} of {spec['samples']} samples)"
    elif len(values) > 1 and spec.get("samples"):
        text += f" ({len(values)} samples)"
    return text


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench not in SOURCES:
        raise MeasureError(f"row {spec['name']}: no source is known for bench {bench}")
    return SOURCES[bench]


def table(rows, values):
    lines = ["| Row | Unit | Limit | " + " | ".join(CORNERS) + " | From |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for name, spec in rows.items():
        entries = values.get(name)
        if not entries:
            continue
        cells = [cell([v for c, v, _ in entries if c == corner], spec) for corner in CORNERS]
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {spec.get('unit', '')} | {limit_text(spec)} | "
                     + " | ".join(cells) + f" | {source(spec)} |")
    missing = sorted(set(values) - set(rows))
    if missing:
        raise MeasureError(f"values of rows that no configuration holds: {', '.join(missing)}")
    return lines


def replace_between(text, lines):
    before, found, rest = text.partition(BEGIN)
    if not found or END not in rest:
        raise MeasureError("the datasheet has no results markers")
    _, _, after = rest.partition(END)
    return before + BEGIN + "\n" + "\n".join(lines) + "\n" + END + after


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/hutchloop/spec")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        rows = read_rows([ROOT / "signoff/hutchloop.limits.toml", ROOT / "signoff/hutchloop.toml"])
        values = read_values(ROOT / args.run / "values.csv")
        datasheet = ROOT / args.datasheet
        if not datasheet.is_file():
            raise MeasureError(f"{datasheet}: no such file")
        datasheet.write_text(replace_between(datasheet.read_text(), table(rows, values)))
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
