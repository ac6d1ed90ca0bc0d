# ----------------------------------------------------------------------------
# crossings.py  shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------------
"""Run each block's shortest bench once at every crossing of the
specification's ranges and write doc/crossings.md.

    python3 -m hutchloop.crossings [--jobs N] [--out doc/crossings.md]

Each run is `signoff sim CONFIG BENCH --corner C [--at ...] --samples 0`; its
rows and their status are copied from the table that signoff leaves in the
run folder. A run that fails or leaves no table is written down as such.
"""

import argparse
import concurrent.futures
import csv
import datetime
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

MAIN = "signoff/hutchloop.toml"
PASSIVES = "crossings/passives.toml"

# name, configuration, corner, --at settings, what it crosses
CROSSINGS = (
    ("slow_cold", MAIN, "ss_cold", None,
     "slow devices, 1.62 V, -20 C, passives high"),
    ("fast_hot_low_supply", MAIN, "ff_hot", ("vdd=1.62",),
     "fast devices, 1.62 V, 85 C, passives low"),
    ("fast_cold_low_supply", MAIN, "ff_hot", ("vdd=1.62", "temp=-20"),
     "fast devices, 1.62 V, -20 C, passives low: the smallest RC product"),
    ("slow_low_rc", PASSIVES, "ss_lowrc", None,
     "slow devices, 1.62 V, -20 C, passives low"),
    ("fast_high_rc", PASSIVES, "ff_highrc", None,
     "fast devices, 1.98 V, 85 C, passives high"),
)

# each block's shortest bench
BENCHES = (
    ("ota1", "bias, ota1, integ1_rc"),
    ("ota1_startup", "ota1 from a latched state"),
    ("ota2", "ota2, integ2_rc"),
    ("ota2_startup", "ota2 from a latched state"),
    ("tau_nom", "integ1 at code 11, refdiv, dac"),
    ("sumrc", "sumnet, cmux, cmp input"),
    ("cmp", "clkbuf, cmux, cmp, dac"),
    ("dac", "dac, cmp"),
    ("fsm_cosim", "calfsm through d_cosim"),
    ("tau", "the whole calibration path"),
)

TIMEOUT_S = 3600


class CrossingError(RuntimeError):
    """A run folder without the table or values that signoff leaves."""


def config_name(config):
    return pathlib.Path(config).stem


def read_table(spec_dir):
    """Rows of signoff's spec/table.md and spec/values.csv, by row name."""
    spec_dir = pathlib.Path(spec_dir)
    table = spec_dir / "table.md"
    values = spec_dir / "values.csv"
    if not table.is_file() or not values.is_file():
        raise CrossingError("{}: no table.md or values.csv".format(spec_dir))

    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise CrossingError("{}: table without rows".format(table))
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for key in ("Limit", "Worst", "Where", "Status"):
        if key not in header:
            raise CrossingError("{}: no column {}".format(table, key))
    body = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]

    with values.open(newline="") as handle:
        value_rows = list(csv.DictReader(handle))
    if any(not row.get("row") or row.get("value") is None for row in value_rows):
        raise CrossingError("{}: no row or value column".format(values))
    # a row with several settings has a value for each; the table has one line a row
    names = []
    for row in value_rows:
        if row["row"] not in names:
            names.append(row["row"])
    if len(names) != len(body):
        raise CrossingError("{}: {} rows of values for {} table rows".format(
            spec_dir, len(names), len(body)))

    rows = []
    for name, cells in zip(names, body):
        if len(cells) != len(header):
            raise CrossingError("{}: a row does not match the header".format(table))
        cell = dict(zip(header, cells))
        unit = next(row.get("unit", "") for row in value_rows if row["row"] == name)
        rows.append({
            "row": name,
            "value": cell.get("Worst", ""),
            "unit": unit,
            "where": cell.get("Where", ""),
            "limit": cell["Limit"],
            "status": cell["Status"],
        })
    return rows


def run_one(config, bench, corner, at):
    """One run, in a folder of its own under build/crossings; its rows come
    from the table it leaves, which must be newer than the run's start."""
    out = ROOT / "build" / "crossings" / config_name(config) / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    for setting in at or ():
        command += ["--at", setting]
    result = {"command": " ".join(command), "rows": [], "figures": "", "error": ""}
    spec_dir = out / "spec"
    started = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        result["error"] = "timed out after {} s".format(TIMEOUT_S)
        return result
    output = (done.stdout + done.stderr).strip().splitlines()
    result["figures"] = output[0] if output else ""
    table = spec_dir / "table.md"
    if not table.is_file() or table.stat().st_mtime < started:
        result["error"] = "exit {}, no table: {}".format(done.returncode, " / ".join(output[-3:]))
        return result
    try:
        result["rows"] = read_table(spec_dir)
    except CrossingError as error:
        result["error"] = str(error)
    if not result["rows"] and not result["error"]:
        result["error"] = "no row read this bench"
    return result


def run_chain(config, bench, crossings):
    """One bench of one configuration at its crossings, in turn: the runs
    share a run folder."""
    results = {}
    for name, _, corner, at, _ in crossings:
        results[name] = run_one(config, bench, corner, at)
    return results


def write_report(path, results, started, finished):
    out = []
    out.append("# Hutch-Loop: crossing runs")
    out.append("")
    out.append("Written by `make crossings` (hutchloop/crossings.py); do not edit by hand.")
    out.append("Each block's shortest bench ran once, on the schematic and its extracted")
    out.append("leaves as signoff/hutchloop.toml lists them, at each crossing of the")
    out.append("specification's ranges, outside CI, from {} to {} (UTC).".format(started, finished))
    out.append("Rows and their status are signoff's own, from each run's table; a row")
    out.append("that is only reported says 'measured'. A run that failed is listed with")
    out.append("its message. A bench runs every row that reads it at the crossing's corner,")
    out.append("so rows that CI holds at tt alone appear here too.")
    out.append("")
    out.append("## 1. Crossings")
    out.append("")
    out.append("The crossings are these corners of the sign-off configurations.")
    out.append("")
    out.append("| Crossing | Configuration | Corner | Moved | Conditions |")
    out.append("|---|---|---|---|---|")
    for name, config, corner, at, about in CROSSINGS:
        out.append("| {} | {} | {} | {} | {} |".format(name, config, corner, ", ".join(at or ()), about))
    out.append("")

    misses = []
    for number, (name, config, corner, at, about) in enumerate(CROSSINGS, start=2):
        out.append("## {}. {}".format(number, name))
        out.append("")
        out.append("Every bench at {} ({}).".format(name, about))
        out.append("")
        out.append("| Bench | Row | Worst | Unit | Where | Limit | Status |")
        out.append("|---|---|---|---|---|---|---|")
        for bench, _ in BENCHES:
            result = results[(config, bench)][name]
            if result["error"]:
                out.append("| {} | (run) | | | | | failed: {} |".format(bench, result["error"].replace("|", "/")))
                misses.append((name, bench, "run failed"))
                continue
            for row in result["rows"]:
                out.append("| {} | {} | {} | {} | {} | {} | {} |".format(
                    bench, row["row"], row["value"], row["unit"], row["where"], row["limit"],
                    row["status"]))
                if not (row["status"].startswith("met") or row["status"].startswith("measured")):
                    misses.append((name, bench, row["row"]))
        out.append("")
        out.append("The figures that each bench printed:")
        out.append("")
        for bench, _ in BENCHES:
            out.append("- {}".format(results[(config, bench)][name]["figures"].replace("|", "/")))
        out.append("")

    out.append("## {}. Misses".format(len(CROSSINGS) + 2))
    out.append("")
    if misses:
        out.append("These rows or runs missed at a crossing:")
        out.append("")
        for name, bench, row in misses:
            out.append("- {}: {} {}".format(name, bench, row))
    else:
        out.append("No row missed and no run failed.")
    out.append("")
    path.write_text("\n".join(out))
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args(argv)

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    chains = {}
    for config in (MAIN, PASSIVES):
        crossings = [c for c in CROSSINGS if c[1] == config]
        for bench, _ in BENCHES:
            chains[(config, bench)] = crossings

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_chain, config, bench, crossings): (config, bench)
                   for (config, bench), crossings in chains.items()}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    misses = write_report(ROOT / args.out, results, started, finished)
    print("{} written: {} misses".format(args.out, len(misses)))
    # the record is the product: misses are written down, not a failure of the target
    return 0


if __name__ == "__main__":
    sys.exit(main())
