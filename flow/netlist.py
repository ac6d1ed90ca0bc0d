# ----------------------------------------------------------------------------
# netlist.py  the routed netlist as Icarus reads it
# ----------------------------------------------------------------------------
# python3 -m flow.netlist IN.v OUT.v
#
# The FSM has a port named force, a keyword of the language. OpenROAD writes
# it bare, which no Verilog reader takes; this writes it escaped (\force ), as
# the RTL and the bench name it. Nothing else in the netlist changes.
import re
import sys
from pathlib import Path

KEYWORDS = ("force",)


def escape_keywords(text, keywords=KEYWORDS):
    # An escaped identifier runs from its backslash to the next white space
    # and is left as it is; a bare keyword stands between non-name characters.
    words = "|".join(re.escape(word) for word in keywords)
    pattern = re.compile(r"(\\\S+\s)|(?<![\w$])(" + words + r")(?![\w$])")
    return pattern.sub(lambda match: match.group(1) or f"\\{match.group(2)} ", text)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.netlist IN.v OUT.v", file=sys.stderr)
        return 2
    source, target = (Path(name) for name in argv)
    try:
        text = source.read_text()
    except OSError as error:
        print(f"flow netlist: {error}", file=sys.stderr)
        return 1
    if not re.search(r"^\s*module\s", text, re.M) or "endmodule" not in text:
        print(f"flow netlist: {source} holds no module", file=sys.stderr)
        return 1
    target.write_text(escape_keywords(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
