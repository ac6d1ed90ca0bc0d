# ----------------------------------------------------------------------------
# integ1.py  layout of integrator 1, the drawn core
# ----------------------------------------------------------------------------
"""Draw build/gds/integ1.gds: integ1_rc on the left, ota1 5 um to its right,
bottoms aligned, and the seven metal-3 straps between their facing pins.

Run from the project's root: python3 -m layout.integ1 (it draws both leaves
too, into build/gds/ota1.gds and build/gds/integ1_rc.gds).
"""

import sys

import gdstk

from layout import integ1_rc, ota1
from layout.draw import new_library, write


M3      = (70, 20)
M3_TEXT = (70, 5)

GAP = 5.0

# facing pins: net, centre y (um); ota1's inn is vga and its inp is vgb
FACING = (
    ("vss",  5.0),
    ("outp", 15.0),
    ("vga",  25.0),
    ("vgb",  35.0),
    ("outn", 45.0),
    ("cms",  55.0),
    ("vdd",  65.0),
)
PIN_HEIGHT = 2.0

# integ1's ports, by the leaf whose label names each; the leaves' other
# labels (ota1's inp and inn are vgb and vga here) stay out of the top cell
PORTS = {
    "integ1_rc": ("inp", "inn", "dacp", "dacn", "outp", "outn", "d0", "d1", "d2",
                  "d3", "d4", "rst", "dsw", "hold", "vdd", "vss"),
    "ota1": ("vcm", "ib"),
}


def right_edge(cell):
    (_, _), (x1, _) = cell.bounding_box()
    return x1


def unlabelled(leaf):
    """A copy of a leaf without its labels: the core is extracted flat, and
    a leaf's pin names would otherwise name the assembly's nets."""
    copy = leaf.copy(leaf.name + "_core")
    copy.remove(*copy.labels)
    return copy


def lift_labels(top, leaf, origin):
    for label in leaf.labels:
        if label.text not in PORTS[leaf.name]:
            continue
        x, y = label.origin
        top.add(gdstk.Label(label.text, (x + origin[0], y + origin[1]),
                            layer=label.layer, texttype=label.texttype))


def draw(library):
    rc = integ1_rc.draw(library)
    amp = ota1.draw(library)
    top = gdstk.Cell("integ1")
    rc_core = unlabelled(rc)
    amp_core = unlabelled(amp)
    library.remove(rc, amp)
    library.add(rc_core, amp_core)

    rc_x = 0.0
    amp_x = right_edge(rc) + GAP
    top.add(gdstk.Reference(rc_core, (rc_x, 0.0)))
    top.add(gdstk.Reference(amp_core, (amp_x, 0.0)))

    # straps across the gap, a little into each pin stub
    for net, y in FACING:
        x0 = amp_x - GAP - 1.0
        x1 = amp_x + 1.0
        top.add(gdstk.rectangle((x0, y - PIN_HEIGHT / 2), (x1, y + PIN_HEIGHT / 2),
                                layer=M3[0], datatype=M3[1]))

    lift_labels(top, rc, (rc_x, 0.0))
    lift_labels(top, amp, (amp_x, 0.0))
    library.add(top)
    return top


def main():
    for name, module in (("ota1", ota1), ("integ1_rc", integ1_rc), ("integ1", sys.modules[__name__])):
        library = new_library(name)
        module.draw(library)
        write(library, name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
