# ----------------------------------------------------------------------------
# spectrum_doc.py  doc/spectrum.md from the spectrum benches' reports
# ----------------------------------------------------------------------------
"""Write doc/spectrum.md from the spectrum.json of each run folder given.

    python3 -m hutchloop.spectrum_doc --run NAME FOLDER [--run ...] [--out doc/spectrum.md]

NAME says which command made the runs under FOLDER; every spectrum.json below
FOLDER is read. A folder without one fails.
"""
import argparse
import json
import sys
from pathlib import Path

from .spectrum import OCTAVES
from .waves import MeasureError

CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def reports(folder):
    found = sorted(Path(folder).rglob("spectrum.json"))
    if not found:
        raise MeasureError(f"{folder}: no spectrum.json")
    out = []
    for path in found:
        try:
            out.append(json.loads(path.read_text()))
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from None
    return out


def rows(report):
    """One row a tone: the circuit's figure and the model's spread beside it."""
    for tone, entry in report["tones"].items():
        circuit = entry["circuit"]
        models = entry["model"]
        row = {"corner": report["corner"], "tone": tone, "phase": report["phase_deg"],
               "code": report["code"]}
        for name in ("sndr_db", "h2_dbc", "h3_dbc"):
            values = [m[name] for m in models]
            row[name] = (circuit[name], min(values), max(values), sum(values) / len(values))
        for low, _ in OCTAVES:
            name = f"band_{low / 1e3:g}k_dbfs"
            values = [m[name] for m in models]
            row[name] = (circuit[name], min(values), max(values))
        yield row


def place(entry, under, over):
    """Where the circuit's figure lies against the model's lowest and highest."""
    value, low, high = entry[:3]
    if value < low:
        return f"{under} by {low - value:.1f} dB"
    if value > high:
        return f"{over} by {value - high:.1f} dB"
    return "inside"


def render(groups):
    lines = ["# Transistor spectra against the model", "",
             "Each row is one whole-circuit run (ota1 and integ1_rc extracted, every other block",
             "from its schematic, noiseless as every transient is): calibration, then a -6 dBFS",
             "tone, the last 4096 bits under a Hann window. Beside it stands the noiseless model",
             "at the code that the run calibrated to, from block simulations of the same corner,",
             "over 16 input phases of the same tone. The signal is the tone's bin and two on each",
             "side, the noise the rest of bins 2 to 16 (10 kHz), and the harmonics their bin and",
             "one on each side. The file is written by hutchloop/spectrum_doc.py.", ""]
    for name, found in groups:
        lines += [f"## {name}", "",
                  "The in-band figures follow, circuit against the model's lowest to highest.", "",
                  "| Corner | Tone (Hz) | Input phase (deg) | Code | SNDR (dB) | Model SNDR (dB) | H2 (dBc) | Model H2 (dBc) | H3 (dBc) | Model H3 (dBc) | Against the model's spread |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        ordered = sorted(found, key=lambda r: (CORNER_ORDER.index(r["corner"]) if r["corner"] in CORNER_ORDER else 9,
                                                float(r["tone"]), r["phase"]))
        for r in ordered:
            verdict = "SNDR {}, H2 {}".format(place(r["sndr_db"], "under", "over"),
                                               place(r["h2_dbc"], "under", "over"))
            lines.append("| {} | {} | {:g} | {} | {:.1f} | {:.1f} to {:.1f} | {:.1f} | {:.1f} to {:.1f} | {:.1f} | {:.1f} to {:.1f} | {} |".format(
                r["corner"], r["tone"], r["phase"], r["code"], r["sndr_db"][0], r["sndr_db"][1], r["sndr_db"][2],
                r["h2_dbc"][0], r["h2_dbc"][1], r["h2_dbc"][2], r["h3_dbc"][0], r["h3_dbc"][1], r["h3_dbc"][2], verdict))
        lines += ["", "The noise in octave bands above the band follows, in dBFS, circuit against the model's lowest to highest.", "",
                  "| Corner | Tone (Hz) | Input phase (deg) | " + " | ".join(f"{low / 1e3:g} to {high / 1e3:g} kHz" for low, high in OCTAVES) + " |",
                  "|---|---|---|" + "---|" * len(OCTAVES)]
        for r in ordered:
            cells = []
            for low, _ in OCTAVES:
                value, lowest, highest = r[f"band_{low / 1e3:g}k_dbfs"]
                cells.append(f"{value:.1f} ({lowest:.1f} to {highest:.1f})")
            lines.append("| {} | {} | {:g} | ".format(r["corner"], r["tone"], r["phase"]) + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hutchloop.spectrum_doc")
    parser.add_argument("--run", nargs=2, action="append", metavar=("NAME", "FOLDER"), required=True)
    parser.add_argument("--out", default="doc/spectrum.md")
    args = parser.parse_args(argv)
    try:
        groups = [(name, [row for report in reports(folder) for row in rows(report)]) for name, folder in args.run]
    except (MeasureError, KeyError, TypeError) as error:
        print(f"spectrum_doc: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(render(groups) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
