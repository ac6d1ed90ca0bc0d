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
from layout.draw import beside, new_library, write

# integ2's ports, by the leaf whose label names each
PORTS = {
    "integ2_rc": ("inp", "inn", "outp", "outn", "d0", "d1", "d2", "d3", "d4", "rst",
                  "vdd", "vss"),
    "ota2": ("vcm", "ib"),
}


def draw(library):
    return beside(library, "integ2", integ2_rc.draw(library), ota2.draw(library), PORTS)


def main():
    for name, module in (("ota2", ota2), ("integ2_rc", integ2_rc), ("integ2", sys.modules[__name__])):
        library = new_library(name)
        module.draw(library)
        write(library, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
