# ----------------------------------------------------------------------------
# figures.py  figures of the FSM through the OpenROAD flow
# ----------------------------------------------------------------------------
# python3 -m flow.figures --results DIR --reports DIR --sdc FILE
#     --slow-lib FILE --fast-lib FILE --gate-log FILE --out DIR
#
# Prints the flow bench's lines. Each corner is timed in an openroad
# session of its own (flow/figures.tcl) with that corner's Liberty alone. A
# figure that can't be read ends the run with status 1 and prints nothing.
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
FIGURES_TCL = FLOW_DIR / "figures.tcl"

# The three lines the detailed router writes for each marker.
DRC_LINES = {
    "type": re.compile(r"^\s+violation type: \S.*$"),
    "srcs": re.compile(r"^\s+srcs:( .*)?$"),
    "bbox": re.compile(r"^\s+bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+$"),
}

NUMBER = r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?"
INTEGER = r"\d+"


class FiguresError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FiguresError(f"{what}: {error}") from None


def drc_violations(text):
    """Markers in the detailed router's report; an empty report is a clean route."""
    counts = {kind: 0 for kind in DRC_LINES}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        kinds = [kind for kind, pattern in DRC_LINES.items() if pattern.match(line)]
        if not kinds:
            raise FiguresError(f"DRC report line {number} not understood: {line!r}")
        counts[kinds[0]] += 1
    if len(set(counts.values())) != 1:
        raise FiguresError(f"DRC report is cut short: {counts}")
    return counts["type"]


def read_figures(text, names, strict):
    """'name = value' lines for the names, each exactly once.

    names maps each name to int or float. With strict, every other non-blank
    line is an error; otherwise lines that don't start with a name are left.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^(\w+) = (.*)$", line)
        name = match.group(1) if match else None
        if name not in names:
            if strict and line.strip():
                raise FiguresError(f"line {number} not understood: {line!r}")
            continue
        kind = names[name]
        value = match.group(2).strip()
        if not re.fullmatch(INTEGER if kind is int else NUMBER, value):
            raise FiguresError(f"line {number}: {name} is not a number: {value!r}")
        if name in found:
            raise FiguresError(f"{name} appears twice")
        found[name] = kind(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FiguresError(f"missing: {', '.join(missing)}")
    return found


def worst(*slacks):
    if not slacks:
        raise FiguresError("no slack to judge")
    return min(slacks)


def corner_figures(corner, lib, args, antennas):
    """Setup and hold slack (and the antenna count) at one Liberty corner."""
    out = Path(args.out)
    figures_file = out / f"{corner}.txt"
    figures_file.unlink(missing_ok=True)
    env = dict(
        os.environ,
        FIGURES_LIB=str(lib),
        FIGURES_ODB=str(Path(args.results) / "6_final.odb"),
        FIGURES_SPEF=str(Path(args.results) / "6_final.spef"),
        FIGURES_SDC=str(args.sdc),
        FIGURES_PATHS=str(out / f"{corner}_paths.rpt"),
        FIGURES_OUT=str(figures_file),
        FIGURES_ANTENNAS="1" if antennas else "0",
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FIGURES_TCL)]
    with open(out / f"{corner}.log", "w") as log:
        try:
            status = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=300).returncode
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FiguresError(f"{corner}: openroad did not run: {error}") from None
    if status != 0:
        raise FiguresError(f"{corner}: openroad ended with status {status}, see {out / f'{corner}.log'}")
    names = {"setup_ns": float, "hold_ns": float}
    if antennas:
        names["antenna_nets"] = int
    return read_figures(read_text(figures_file, corner), names, strict=True)


def flow_figures(args):
    Path(args.out).mkdir(parents=True, exist_ok=True)
    drc = drc_violations(read_text(Path(args.reports) / "5_route_drc.rpt", "DRC report"))
    slow = corner_figures("slow", args.slow_lib, args, antennas=True)
    fast = corner_figures("fast", args.fast_lib, args, antennas=False)
    gate = gate_figures(read_text(args.gate_log, "gate bench log"))
    return {
        "violations": drc + slow["antenna_nets"],
        "slack_slow_ns": worst(slow["setup_ns"], slow["hold_ns"]),
        "slack_fast_ns": worst(fast["setup_ns"], fast["hold_ns"]),
        **gate,
    }


GATE_LINES = {"failures": int, "unknown": int, "unresolved_q_failures": int, "unresolved_q_unknown": int}


def gate_figures(text):
    """The bench's closing lines on gates. The cases that drive q to x or z are
    printed apart: gates carry an x on q into the code, which silicon, whose q
    is a latch's full-swing output, cannot; the rest must pass."""
    found = read_figures(text, GATE_LINES, strict=False)
    if found["unresolved_q_failures"] > found["failures"] or found["unresolved_q_unknown"] > found["unknown"]:
        raise FiguresError("the bench counts more unresolved-q misses than misses")
    return {
        "gate_failures": found["failures"] - found["unresolved_q_failures"],
        "gate_unknown": found["unknown"] - found["unresolved_q_unknown"],
        "gate_unresolved_q_failures": found["unresolved_q_failures"],
        "gate_unresolved_q_unknown": found["unresolved_q_unknown"],
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m flow.figures")
    for option in ("results", "reports", "sdc", "slow-lib", "fast-lib", "gate-log", "out"):
        parser.add_argument(f"--{option}", required=True)
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args)
    except FiguresError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
