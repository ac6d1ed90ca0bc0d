# ----------------------------------------------------------------------------
# draw.py  what every drawn leaf shares: layers, shapes, vias, rings, devices
# ----------------------------------------------------------------------------
"""The small drawing module of the leaf scripts in layout/.

A leaf script holds its floor plan and its matching; this module holds the
rest: the kit's layer numbers, a Layout that draws rectangles, wires, via
stacks, labels and guard rings into one gdstk cell (and keeps the metal of
each net for a spacing check), and the kit's generated devices: built by
Magic from the leaf's own Tcl file (layout/LEAF_devices.tcl, one `dev NAME
TYPE PARAMS` line a device), read once, placed as references, with their
terminals found in the cell's frame.
"""

import math
import os
import re
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")

# -- layers (GDS layer, datatype) ---------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
M1    = (68, 20)
VIA1  = (68, 44)
M2    = (69, 20)
VIA2  = (69, 44)
M3    = (70, 20)
VIA3  = (70, 44)
M4    = (71, 20)
VIA4  = (71, 44)
M5    = (72, 20)
PSDM  = (94, 20)
NSDM  = (93, 44)
OUTLINE = (235, 4)
TEXT  = {1: (68, 5), 2: (69, 5), 3: (70, 5), 4: (71, 5), 5: (72, 5)}
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}

# spacing between different nets, per metal, for Layout.check (um)
SPACE = {M1: 0.14, M2: 0.14, M3: 0.30, M4: 0.30}


def snap(v):
    """Round to the kit's 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def bbox(shape):
    """(x0, y0, x1, y1) of a polygon or cell."""
    (a, b), (c, d) = shape.bounding_box()
    return (a, b, c, d)


class Layout:
    """Rectangles of one cell, each with the net it carries (None: not
    checked), and the device cells that the leaf places."""

    def __init__(self, cell, library=None, devices=None):
        self.cell = cell
        self.top = cell
        self.lib = library
        self.devices = devices
        self.shapes = []          # (layer, x0, y0, x1, y1, net)
        if library is not None:
            library.add(cell)

    # -- shapes ----------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer in SPACE:
            self.shapes.append((layer, x0, y0, x1, y1, net))

    def box(self, layer, x, y, w, h, net=None):
        x, y = snap(x), snap(y)
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)

    def hwire(self, level, x0, x1, y, w, net=None):
        """A horizontal wire; level is a metal number or a layer."""
        layer = METAL[level] if isinstance(level, int) else level
        self.rect(layer, x0, y - w / 2, x1, y + w / 2, net)

    def vwire(self, level, x, y0, y1, w, net=None):
        layer = METAL[level] if isinstance(level, int) else level
        self.rect(layer, x - w / 2, y0, x + w / 2, y1, net)

    def lane(self, y, x0, x1, net, w=0.40):
        """A metal-2 lane across a row."""
        self.hwire(2, x0, x1, y, w, net)

    def trunk(self, x, y0, y1, net, w=0.50):
        """A metal-3 trunk up a column."""
        self.vwire(3, x, y0, y1, w, net)

    def via(self, x, y, lo, hi, net=None, tall=False, pad=0.36):
        """Stacked vias from metal lo up to metal hi, centred on (x, y).
        pad is the metal-1 and metal-2 square of via 1; tall narrows its
        metal 1 to 0.26 across, for a 0.23 um source-drain strip."""
        for k in range(lo, hi):
            if k == 1:
                if tall:
                    self.box(M1, x, y, 0.26, 0.36, net)
                else:
                    self.box(M1, x, y, pad, pad, net)
                self.box(VIA1, x, y, 0.15, 0.15)
                self.box(M2, x, y, pad, pad, net)
            elif k == 2:
                self.box(M2, x, y, 0.40, 0.40, net)
                self.box(VIA2, x, y, 0.20, 0.20)
                self.box(M3, x, y, 0.50, 0.50, net)
            elif k == 3:
                self.box(M3, x, y, 0.50, 0.50, net)
                self.box(VIA3, x, y, 0.20, 0.20)
                self.box(M4, x, y, 0.50, 0.50, net)
            elif k == 4:
                self.box(VIA4, x, y, 0.80, 0.80)
                self.box(M4, x, y, 1.20, 1.20, net)
                self.box(M5, x, y, 1.60, 1.60)

    def label(self, text, level, x, y):
        layer = TEXT[level]
        self.cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))

    # -- substrate taps ----------------------------------------------------------
    def contacts(self, x0, y0, x1, y1, layers):
        """A row of 0.17 um cuts along a strip, 0.5 um apart, clear of its ends."""
        horizontal = (x1 - x0) > (y1 - y0)
        n0, n1 = (x0, x1) if horizontal else (y0, y1)
        mid = (y0 + y1) / 2 if horizontal else (x0 + x1) / 2
        t = n0 + 0.5
        while t + 0.5 <= n1 + 1e-9:
            for layer in layers:
                if horizontal:
                    self.box(layer, t, mid, 0.17, 0.17)
                else:
                    self.box(layer, mid, t, 0.17, 0.17)
            t += 0.5

    def tap_strip(self, x0, y0, x1, y1, net):
        """P-tap strip to the substrate, contacted up to metal 1."""
        self.rect(TAP, x0, y0, x1, y1)
        self.rect(LI, x0, y0, x1, y1)
        self.rect(M1, x0, y0, x1, y1, net)
        e = 0.125
        self.rect(PSDM, x0 - e, y0 - e, x1 + e, y1 + e)
        self.contacts(x0, y0, x1, y1, (LICON, MCON))

    def tap_ring(self, x0, y0, x1, y1, net, width=0.29):
        """P-tap guard ring; (x0, y0, x1, y1) is the tap's outer edge."""
        w = width
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.tap_strip(x0, y0, x1, y0 + w, net)
        self.tap_strip(x0, y1 - w, x1, y1, net)
        self.tap_strip(x0, y0, x0 + w, y1, net)
        self.tap_strip(x1 - w, y0, x1, y1, net)

    def ring_metal(self, dev, net):
        """Contacts and metal 1 over a generated guard ring's li."""
        b = dev.box
        c0, c1 = b[0] + 0.265, b[2] - 0.265
        d0, d1 = b[1] + 0.265, b[3] - 0.265
        h = 0.115
        for (a, bb, c, d) in ((c0 - h, d0 - h, c1 + h, d0 + h), (c0 - h, d1 - h, c1 + h, d1 + h),
                              (c0 - h, d0 - h, c0 + h, d1 + h), (c1 - h, d0 - h, c1 + h, d1 + h)):
            self.rect(M1, a, bb, c, d, net)
            self.contacts(a, bb, c, d, (MCON,))

    # -- devices -----------------------------------------------------------------
    def place(self, name, x, y, rotation=0.0, x_reflection=False):
        """A generated device as a reference; returns its cell."""
        cell = self.devices.cell(name, self.lib)
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation,
                                      x_reflection=x_reflection))
        return cell

    # -- the script's own check ----------------------------------------------------
    def check(self):
        """Spacing between shapes of different nets, per metal layer: a
        quick check while drawing; DRC and LVS are the sign-off's."""
        faults = []
        by_layer = {}
        for s in self.shapes:
            by_layer.setdefault(s[0], []).append(s)
        for layer, items in by_layer.items():
            sp = SPACE[layer]
            items.sort(key=lambda s: s[1])
            for i, a in enumerate(items):
                for b in items[i + 1:]:
                    if b[1] >= a[3] + sp:
                        break
                    if a[5] is None or b[5] is None or a[5] == b[5]:
                        continue
                    dx = max(b[1] - a[3], a[1] - b[3], 0)
                    dy = max(b[2] - a[4], a[2] - b[4], 0)
                    if dx < sp and dy < sp:
                        faults.append((layer, a, b))
        return faults


# -- the kit's generated devices -------------------------------------------------

class Devices:
    """One leaf's generated devices: build/gds/devices/LEAF/NAME.gds, drawn
    by Magic from layout/LEAF_devices.tcl whenever one is missing or older
    than the Tcl file."""

    def __init__(self, leaf):
        self.folder = os.path.join(GDS, "devices", leaf)
        self.tcl = os.path.join(ROOT, "layout", leaf + "_devices.tcl")
        self.cells = {}

    def names(self):
        with open(self.tcl) as f:
            return re.findall(r"^dev\s+(\S+)", f.read(), re.M)

    def generate(self, force=False):
        paths = [os.path.join(self.folder, n + ".gds") for n in self.names()]
        tcl_time = os.path.getmtime(self.tcl)
        if not force and all(os.path.exists(p) and os.path.getmtime(p) >= tcl_time
                             for p in paths):
            return
        rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic",
                          "sky130A.magicrc")
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, self.tcl],
                       cwd=ROOT, check=True, stdout=subprocess.DEVNULL,
                       stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)
        missing = [p for p in paths if not os.path.exists(p)]
        if missing:
            raise SystemExit("magic drew no " + ", ".join(os.path.relpath(p, ROOT) for p in missing))

    def cell(self, name, library=None):
        """The device's cell, without the generator's outline marker (no
        drawn layer), added to library on first use."""
        if name not in self.cells:
            self.generate()
            src = gdstk.read_gds(os.path.join(self.folder, name + ".gds"))
            cell = [c for c in src.cells if c.name == name][0]
            cell.filter([OUTLINE], remove=True)
            self.cells[name] = cell
        cell = self.cells[name]
        if library is not None and cell not in library.cells:
            library.add(cell)
        return cell


class Mos:
    """An unrotated generated transistor's terminals, in the top cell's frame:
    strip centres (x), gate pads above and below the diffusion, guard-ring
    metal, the diffusion's y extent and the cell's box."""

    def __init__(self, cell, x, y):
        self.x, self.y = x, y
        rects = [(p.layer, p.datatype, p.bounding_box()) for p in cell.polygons]
        diff = [b for l, d, b in rects if (l, d) == DIFF][0]
        (dx0, dy0), (dx1, dy1) = diff
        m1 = [b for l, d, b in rects if (l, d) == M1]
        self.strips = sorted(((b[0][0] + b[1][0]) / 2 + x for b in m1
                              if b[0][1] <= dy0 + 0.01 and b[1][1] >= dy1 - 0.01))
        pads = [b for b in m1 if b[1][0] - b[0][0] < 0.5 and (b[0][1] > dy1 or b[1][1] < dy0)]
        self.top_pads = sorted((b[0][0] + x, b[0][1] + y, b[1][0] + x, b[1][1] + y)
                               for b in pads if b[0][1] > dy1)
        self.bot_pads = sorted((b[0][0] + x, b[0][1] + y, b[1][0] + x, b[1][1] + y)
                               for b in pads if b[1][1] < dy0)
        guard = [b for b in m1 if b[1][0] - b[0][0] >= 0.5 and (b[0][1] > dy1 or b[1][1] < dy0)]
        self.guard = [(b[0][0] + x, b[0][1] + y, b[1][0] + x, b[1][1] + y) for b in guard]
        self.dy0, self.dy1 = dy0 + y, dy1 + y
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.bx0, self.by0, self.bx1, self.by1 = bx0 + x, by0 + y, bx1 + x, by1 + y


class Dev:
    """A generated device placed in the cell, rotated or mirrored, with its
    wiring points in cell um: source-drain strips (0.23 wide), gate pads
    above and below (in its own frame) and other metal 1 (resistor ends)."""

    def __init__(self, lay, name, x, y, rotation=0.0, x_reflection=False):
        self.cell = lay.devices.cell(name, lay.lib)
        x, y = snap(x), snap(y)
        self.x, self.y = x, y
        self.rot, self.xref = rotation, x_reflection
        lay.cell.add(gdstk.Reference(self.cell, (x, y), rotation=rotation,
                                     x_reflection=x_reflection))
        m1 = [bbox(p) for p in self.cell.get_polygons(layer=M1[0], datatype=M1[1])]
        diff = [bbox(p) for p in self.cell.get_polygons(layer=DIFF[0], datatype=DIFF[1])]
        self.local_box = bbox(self.cell)
        if diff:
            dx0, dx1 = min(d[0] for d in diff), max(d[2] for d in diff)
            inside = [r for r in m1 if r[0] > dx0 - 0.3 and r[2] < dx1 + 0.3]
            self._strips = sorted((r for r in inside if abs(r[2] - r[0] - 0.23) < 0.01),
                                  key=lambda r: r[0])
            pads = [r for r in inside if abs(r[3] - r[1] - 0.23) < 0.01]
            self._pads_top = sorted((r for r in pads if r[1] > 0), key=lambda r: r[0])
            self._pads_bot = sorted((r for r in pads if r[3] < 0), key=lambda r: r[0])
            self._other = [r for r in m1 if r not in self._strips and r not in pads]
        else:
            self._strips, self._pads_top, self._pads_bot = [], [], []
            self._other = m1
        self.lay = lay

    def T(self, x, y):
        if self.xref:
            y = -y
        c, s = math.cos(self.rot), math.sin(self.rot)
        return (round(c * x - s * y + self.x, 4), round(s * x + c * y + self.y, 4))

    def Tr(self, r):
        a = self.T(r[0], r[1])
        b = self.T(r[2], r[3])
        return (min(a[0], b[0]), min(a[1], b[1]), max(a[0], b[0]), max(a[1], b[1]))

    @property
    def box(self):
        return self.Tr(self.local_box)

    def strip(self, k):
        return self.Tr(self._strips[k])

    @property
    def nstrips(self):
        return len(self._strips)

    def pad(self, k, side):
        """Gate pad of finger k; side 'top' or 'bot' in the device's own frame."""
        return self.Tr((self._pads_top if side == "top" else self._pads_bot)[k])

    def npads(self, side):
        return len(self._pads_top if side == "top" else self._pads_bot)

    def terminals(self):
        """Metal-1 terminals of a resistor, lowest (then leftmost) first."""
        ts = [self.Tr(r) for r in self._other]
        return sorted(ts, key=lambda r: (r[1] + r[3], r[0] + r[2]))

    def own(self, nets):
        """Record the device's metal 1 with nets: nets(kind, k) -> net."""
        for k, r in enumerate(self._strips):
            self.lay.shapes.append((M1,) + self.Tr(r) + (nets("s", k),))
        for k, r in enumerate(self._pads_top):
            self.lay.shapes.append((M1,) + self.Tr(r) + (nets("g", k),))
        for k, r in enumerate(self._pads_bot):
            self.lay.shapes.append((M1,) + self.Tr(r) + (nets("g", k),))
        for r in self._other:
            self.lay.shapes.append((M1,) + self.Tr(r) + (nets("o", r),))


# -- wiring a Dev ------------------------------------------------------------------

def strip_via(lay, dev, k, y, net):
    """Source-drain strip k of dev to the met2 lane at y."""
    r = dev.strip(k)
    lay.via((r[0] + r[2]) / 2, y, 1, 2, net, tall=True)


def pad_via_y(dev, r):
    """Via centre over a gate pad: flush with the pad's inner edge, so that
    the via's metal-1 enclosure grows away from the source-drain strips."""
    if (r[1] + r[3]) / 2 > dev.y:
        return r[1] + 0.18
    return r[3] - 0.18


def gate_bar(lay, dev, ks, side, net):
    """Metal-1 bar over the gate pads of fingers ks; returns x0, x1, via y."""
    rs = [dev.pad(k, side) for k in ks]
    x0, x1 = min(r[0] for r in rs), max(r[2] for r in rs)
    lay.rect(M1, x0, rs[0][1], x1, rs[0][3], net)
    return x0, x1, pad_via_y(dev, rs[0])


def pad_via(lay, dev, k, side, net):
    """One gate pad to the met2 lane over the pad row; returns x, via y."""
    r = dev.pad(k, side)
    xc, yv = (r[0] + r[2]) / 2, pad_via_y(dev, r)
    lay.box(M1, xc, yv, 0.36, 0.36, net)
    lay.box(VIA1, xc, yv, 0.15, 0.15)
    lay.box(M2, xc, yv, 0.36, 0.36, net)
    return xc, yv


def bridge(lay, dev, k, side, net):
    """Join source-drain strip k to the gate pads of its fingers (diode, dummy)."""
    s = dev.strip(k)
    pads = [dev.pad(j, side) for j in range(dev.npads(side))]
    p = pads[0]
    if p[1] > s[3]:
        y0, y1 = s[3] - 0.1, p[3]
    else:
        y0, y1 = p[1], s[1] + 0.1
    x0, x1 = s[0], s[2]
    for q in pads:
        if q[2] <= s[0] and s[0] - q[2] < 0.2:
            x0 = s[0] - 0.1
        if q[0] >= s[2] and q[0] - s[2] < 0.2:
            x1 = s[2] + 0.1
    lay.rect(M1, x0, y0, x1, y1, net)


def ring_sides(dev):
    """x of the left and right sides of a generated guard ring's metal 1."""
    b = dev.box
    return b[0] + 0.265, b[2] - 0.265


def own_mos(dev, strip_nets, gate_nets, ring=None):
    """Register a MOS device's metal with nets (lists by strip and finger)."""
    def nets(kind, k):
        if kind == "s":
            return strip_nets[k]
        if kind == "g":
            return gate_nets[k]
        return ring
    dev.own(nets)


def own_res(dev, lo_net, hi_net):
    """Register a resistor's terminals: lower (or left) first, in cell y."""
    ts = dev.terminals()

    def nets(kind, r):
        g = dev.Tr(r)
        return lo_net if g == ts[0] else hi_net
    dev.own(nets)


# -- writing a leaf ----------------------------------------------------------------

def write(library, name):
    """Write library to build/gds/NAME.gds, refusing a cell name drawn twice."""
    names = [cell.name for cell in library.cells]
    duplicates = sorted({n for n in names if names.count(n) > 1})
    if duplicates:
        raise SystemExit("{}: cell names drawn twice: {}".format(name, ", ".join(duplicates)))
    os.makedirs(GDS, exist_ok=True)
    path = os.path.join(GDS, name + ".gds")
    library.write_gds(path)
    return path


def new_library(name):
    return gdstk.Library(name, unit=1e-6, precision=5e-9)


# -- an integrator: its passives leaf and its OTA side by side ------------------

# The pins that an integrator's passives leaf (right edge) and its OTA (left
# edge) face each other with: net and centre y (um), metal-3 stubs 2 um tall.
# The OTA's inn is the net vga and its inp is vgb.
FACING = (("vss", 5.0), ("outp", 15.0), ("vga", 25.0), ("vgb", 35.0),
          ("outn", 45.0), ("cms", 55.0), ("vdd", 65.0))
PIN_HEIGHT = 2.0


def unlabelled(leaf):
    """A copy of a leaf without its labels: an assembly is extracted flat,
    and a leaf's pin names would otherwise name the assembly's nets."""
    copy = leaf.copy(leaf.name + "_core")
    copy.remove(*copy.labels)
    return copy


def beside(library, name, rc, amp, ports, gap=5.0):
    """Top cell NAME: the passives leaf rc at the origin, the OTA amp gap um
    to its right, bottoms aligned, metal-3 straps across the gap between
    the facing pins. ports = {leaf name: labels lifted to the top}."""
    top = gdstk.Cell(name)
    rc_core, amp_core = unlabelled(rc), unlabelled(amp)
    library.remove(rc, amp)
    library.add(rc_core, amp_core)
    amp_x = bbox(rc)[2] + gap
    top.add(gdstk.Reference(rc_core, (0.0, 0.0)))
    top.add(gdstk.Reference(amp_core, (amp_x, 0.0)))
    # straps across the gap, a little into each pin stub
    for _, y in FACING:
        top.add(gdstk.rectangle((amp_x - gap - 1.0, y - PIN_HEIGHT / 2),
                                (amp_x + 1.0, y + PIN_HEIGHT / 2), layer=M3[0], datatype=M3[1]))
    for leaf, x in ((rc, 0.0), (amp, amp_x)):
        for label in leaf.labels:
            if label.text in ports[leaf.name]:
                top.add(gdstk.Label(label.text, (label.origin[0] + x, label.origin[1]),
                                    layer=label.layer, texttype=label.texttype))
    library.add(top)
    return top
