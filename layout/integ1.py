# ----------------------------------------------------------------------------
# integ1.py  layout of integrator 1, the drawn core
# ----------------------------------------------------------------------------
"""Draw build/gds/integ1.gds: integ1_rc on the left, ota1 5 um to its right,
bottoms aligned, and the seven metal-3 straps between their facing pins.

Run from the project's root: python3 -m layout.integ1 (it draws both leaves
too, into build/gds/ota1.gds and build/gds/integ1_rc.gds).
"""

import sys

from layout import integ1_rc, ota1
from layout.draw import beside, write_cells

# integ1's ports, by the leaf whose label names each; the leaves' other
# labels (ota1's inp and inn are vgb and vga here) stay out of the top cell
PORTS = {
    "integ1_rc": ("inp", "inn", "dacp", "dacn", "outp", "outn", "d0", "d1", "d2",
                  "d3", "d4", "rst", "dsw", "hold", "vdd", "vss"),
    "ota1": ("vcm", "ib"),
}


def draw(library):
    """Draw integ1, its passives leaf and its OTA into library; returns the top cell."""
    return beside(library, "integ1", integ1_rc.draw(library).top, ota1.draw(library).top, PORTS)


def main():
    return write_cells((("ota1", ota1.draw), ("integ1_rc", integ1_rc.draw), ("integ1", draw)))


if __name__ == "__main__":
    sys.exit(main())
