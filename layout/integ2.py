# ----------------------------------------------------------------------------
# integ2.py  layout of integrator 2
# ----------------------------------------------------------------------------
"""Draw build/gds/integ2.gds: integ2_rc on the left, ota2 5 um to its right,
bottoms aligned, and the seven metal-3 straps between their facing pins.

Run from the project's root: python3 -m layout.integ2 (it draws both leaves
too, into build/gds/ota2.gds and build/gds/integ2_rc.gds).
"""

import sys

from layout import integ2_rc, ota2
from layout.draw import beside, write_cells

# integ2's ports, by the leaf whose label names each
PORTS = {
    "integ2_rc": ("inp", "inn", "outp", "outn", "d0", "d1", "d2", "d3", "d4", "rst",
                  "vdd", "vss"),
    "ota2": ("vcm", "ib"),
}


def draw(library):
    """Draw integ2, its passives leaf and its OTA into library; returns the top cell."""
    return beside(library, "integ2", integ2_rc.draw(library).top, ota2.draw(library).top, PORTS)


def main():
    return write_cells((("ota2", ota2.draw), ("integ2_rc", integ2_rc.draw), ("integ2", draw)))


if __name__ == "__main__":
    sys.exit(main())
