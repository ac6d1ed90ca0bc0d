# ----------------------------------------------------------------------------
# fingers.py  an extracted netlist with each transistor's fingers as one device
# ----------------------------------------------------------------------------
# Magic writes every finger of a drawn transistor as its own instance: the
# drawn OTA1 comes out as 144 transistors where its schematic has 29, and the
# whole-circuit benches spend most of their time evaluating them. This writes
# the same netlist with the fingers of each transistor joined, as the
# schematic writes them:
#
#   fingers in parallel: same model, l, w, gate and body, and the same pair of
#   diffusion nets in either order. They become one device with w = n*w and
#   nf = n; ad, pd, as and ps become the sums of each finger's area and
#   perimeter on that net, so every junction keeps its size. The kit's
#   mismatch goes as 1/sqrt(l*w) of the whole device, as for n fingers
#   drawn apart.
#   MIM units in parallel: same w and l, and the same two plates in the same
#   order (top plate first). They become one instance with m = n, which
#   multiplies its capacitance, and mult = n, with which the kit's mismatch
#   goes as 1/sqrt(n) of a unit's, as for n units drawn apart.
#   shorted dummies: gate, drain and source on one net and the body on it too
#   carry no current and hold no charge; they are dropped. A MIM capacitor
#   with both plates on one net is dropped for the same reason.
#
# Everything else (the wiring capacitances, resistor segments) is kept line
# for line, so the netlist holds all of Magic's capacitance.
#
#   python3 -m layout.fingers IN.spice OUT.spice
import sys
from collections import OrderedDict
from pathlib import Path

MOS_PARAMETERS = ("ad", "pd", "as", "ps", "w", "l")


def _parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise ValueError(f"not a parameter: {word!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def _number(text):
    """A SPICE number with Magic's suffixes (k, u, m, n, p, f)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scale[suffix]
    return float(lower)


def _is_mos(model):
    return "fet" in model.lower()


def _is_mim(model):
    return "cap_mim" in model.lower()


def join_fingers(lines):
    """Netlist lines with parallel fingers joined; returns (lines, summary)."""
    out, devices, capacitors = [], OrderedDict(), OrderedDict()
    dropped = {"dummy": 0, "mim": 0}
    fingers = units = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            out.append(line)
            continue
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1] if positional else ""
        if _is_mos(model):
            if len(positional) != 5:
                raise ValueError(f"a transistor without four nets: {line.strip()}")
            d, g, s, b = positional[:4]
            values = _parameters(words[1 + len(positional):])
            missing = [key for key in MOS_PARAMETERS if key not in values]
            extra = sorted(set(values) - set(MOS_PARAMETERS))
            if missing or extra:
                raise ValueError(f"unexpected parameters {missing or extra}: {line.strip()}")
            if d == g == s == b:
                dropped["dummy"] += 1
                continue
            fingers += 1
            a, c = sorted((d, s))
            key = (model, values["l"], values["w"], g, b, a, c)
            area = {a: [0.0, 0.0], c: [0.0, 0.0]}
            area[d][0] += _number(values["ad"])
            area[d][1] += _number(values["pd"])
            area[s][0] += _number(values["as"])
            area[s][1] += _number(values["ps"])
            if key not in devices:
                devices[key] = {"name": words[0], "n": 0, "area": {a: [0.0, 0.0], c: [0.0, 0.0]}}
                out.append(key)
            device = devices[key]
            device["n"] += 1
            for net in (a, c):
                device["area"][net][0] += area[net][0]
                device["area"][net][1] += area[net][1]
            continue
        if _is_mim(model):
            if len(positional) != 3:
                raise ValueError(f"a MIM capacitor without two plates: {line.strip()}")
            top, bottom = positional[:2]
            if top == bottom:
                dropped["mim"] += 1
                continue
            values = _parameters(words[1 + len(positional):])
            if sorted(values) != ["l", "w"]:
                raise ValueError(f"unexpected parameters {sorted(values)}: {line.strip()}")
            units += 1
            key = (model, values["l"], values["w"], top, bottom)
            if key not in capacitors:
                capacitors[key] = {"name": words[0], "n": 0}
                out.append(key)
            capacitors[key]["n"] += 1
            continue
        out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple) and item in capacitors:
            model, l, w, top, bottom = item
            n = capacitors[item]["n"]
            text.append(f"{capacitors[item]['name']} {top} {bottom} {model} l={l} w={w} m={n} mult={n}\n")
        elif isinstance(item, tuple):
            model, l, w, g, b, a, c = item
            device = devices[item]
            n = device["n"]
            (ad, pd), (as_, ps) = device["area"][a], device["area"][c]
            text.append(
                f"{device['name']} {a} {g} {c} {b} {model} w={_number(w) * n:.6g} l={l} nf={n}"
                f" ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g}\n"
            )
        else:
            text.append(item)
    summary = {"fingers": fingers, "devices": len(devices), "units": units,
               "capacitors": len(capacitors), **dropped}
    return text, summary


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m layout.fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines(keepends=True)
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError(f"{source}: no .subckt")
        text, summary = join_fingers(lines)
    except (OSError, ValueError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by layout/fingers.py from {source.name}: {summary['fingers']} fingers"
              f" as {summary['devices']} transistors, {summary['units']} MIM units as"
              f" {summary['capacitors']} capacitors; {summary['dummy']} shorted dummies and"
              f" {summary['mim']} shorted MIM units dropped\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + "".join(text))
    print(header.strip("* \n"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
