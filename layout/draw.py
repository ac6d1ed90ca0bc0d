# ----------------------------------------------------------------------------
# draw.py  what the drawn leaves share: layers, shapes, vias, rings, devices
# ----------------------------------------------------------------------------
"""The small drawing module of the leaf scripts in layout/.

A leaf script holds its floor plan and its matching; this module holds the
rest: the kit's layer numbers, a Layout that draws rectangles, wires, via
stacks, labels and guard rings into one gdstk cell (and keeps the metal of
each net for a spacing check), and the kit's generated devices: built by
Magic from the leaf's own Tcl file (layout/LEAF_devices.tcl, one `dev NAME
TYPE PARAMS` line a device), read once, placed as references, with their
terminals found in the cell's frame. Then the wiring of a device to lanes
and trunks, the writing of a leaf, and what leaves of one kind draw alike:
an integrator's assembly (beside), a passives leaf's C bank, switch row and
trunks (Bank, Row, facing_trunks), and an OTA's frame (Ota).
"""

import math
import os
import re
import subprocess
import sys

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


def mid(r):
    """Centre (x, y) of a rectangle (x0, y0, x1, y1)."""
    return (r[0] + r[2]) / 2, (r[1] + r[3]) / 2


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

    def to_trunk(self, y, x, xt, net, over=0.0):
        """A metal-2 lane at y from x to the metal-3 trunk at xt, over um past it, and its via."""
        self.lane(y, x, xt + (over if xt > x else -over), net)
        self.via(xt, y, 2, 3, net)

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
    by Magic from layout/LEAF_devices.tcl (which sources layout/devices.tcl)
    whenever one is missing or older than either Tcl file."""

    def __init__(self, leaf):
        self.folder = os.path.join(GDS, "devices", leaf)
        self.tcl = os.path.join(ROOT, "layout", leaf + "_devices.tcl")
        self.cells = {}

    def names(self):
        with open(self.tcl) as f:
            return re.findall(r"^dev\s+(\S+)", f.read(), re.M)

    def generate(self, force=False):
        paths = [os.path.join(self.folder, n + ".gds") for n in self.names()]
        tcl_time = max(os.path.getmtime(self.tcl),
                       os.path.getmtime(os.path.join(ROOT, "layout", "devices.tcl")))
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


def strips_to(lay, dev, ks, y, net, xt, over=0.0):
    """Strips ks of dev on a met2 lane at y, run from their far edge to the met3 trunk at xt."""
    for k in ks:
        strip_via(lay, dev, k, y, net)
    rs = [dev.strip(k) for k in ks]
    x = max(r[2] for r in rs) + 0.2 if xt < rs[0][0] else min(r[0] for r in rs) - 0.2
    lay.to_trunk(y, x, xt, net, over)


def ring_lane(lay, parts, y, net, xt):
    """Strips ks of each (dev, ks) and the devices' ring sides on a lane at y to the trunk at xt."""
    sides = []
    for dev, ks in parts:
        for k in ks:
            strip_via(lay, dev, k, y, net)
        sides += ring_sides(dev)
    for x in sides:
        lay.via(x, y, 1, 2, net, tall=True)
    x = max(sides) + 0.2 if xt < min(sides) else min(sides) - 0.2
    lay.to_trunk(y, x, xt, net)


def gate_to(lay, dev, ks, net, xt, over=0.0):
    """Top gate pads of fingers ks on a bar, on a lane to the trunk at xt; returns x0, x1, y."""
    x0, x1, y = gate_bar(lay, dev, ks, "top", net)
    xv, xl = (x1 - 0.3, x1 - 0.5) if xt > x1 else (x0 + 0.3, x0 + 0.5)
    lay.via(xv, y, 1, 2, net)
    lay.to_trunk(y, xl, xt, net, over)
    return x0, x1, y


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
    """An empty gdstk library in um on the kit's 5 nm grid."""
    return gdstk.Library(name, unit=1e-6, precision=5e-9)


def faults_of(lay):
    """The spacing faults of a drawn Layout, the first 40 printed."""
    faults = lay.check()
    for layer, a, b in faults[:40]:
        print("short or spacing on %s: %s %s" % (layer, a, b))
    return faults


def leaf_main(name, devices, draw):
    """Draw and write leaf NAME alone (--devices: devices drawn again); print size and faults."""
    devices.generate(force="--devices" in sys.argv)
    library = new_library(name)
    lay = draw(library)
    faults = faults_of(lay)
    path = write(library, name)
    (x0, y0), (x1, y1) = lay.top.bounding_box()
    print("%s: %.2f x %.2f um, %d spacing faults, %s"
          % (name, x1 - x0, y1 - y0, len(faults), os.path.relpath(path, ROOT)))
    return 1 if faults else 0


def write_cells(cells):
    """Draw and write each (name, draw) in a library of its own; print a leaf's spacing faults."""
    status = 0
    for name, draw in cells:
        library = new_library(name)
        drawn = draw(library)
        if isinstance(drawn, Layout) and faults_of(drawn):
            status = 1
        write(library, name)
    return status


# -- an integrator: its passives leaf and its OTA side by side ------------------

# The pins that an integrator's passives leaf (right edge) and its OTA (left
# edge) face each other with: net and centre y (um), metal-3 stubs 2 um tall.
# The OTA's inn is the net vga and its inp is vgb.
FACING = (("vss", 5.0), ("outp", 15.0), ("vga", 25.0), ("vgb", 35.0),
          ("outn", 45.0), ("cms", 55.0), ("vdd", 65.0))
PIN_Y = dict(FACING)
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


# -- an integrator's passives leaf: C bank, switch row, gate channel, trunks -------

# Both passives leaves (integ1_rc, integ2_rc) stack, bottom to top: their
# resistors, the gate channel, the switch row between its rails, the buses
# and the C bank; the trunks on the right turn to the facing pins (um).
ROW_Y    = 93.5           # device row centre
VSS_RAIL = (88.5, 89.3)
VDD_RAIL = (97.5, 98.3)
Y_HOP    = 99.5           # met3 risers step down to met2 below the buses
BUS0     = 101.0          # lowest bus centre
BUS_W    = 0.50
BUS_P    = 1.50
CH0      = 77.0           # lowest gate line centre
CH_P     = 0.70
CH_W     = 0.30
ROW_GAP  = 1.0            # between device outlines in the row


def device(lay, name, x, y):
    """A generated device; a transistor (PREFIX_n..., PREFIX_p...) as a Mos, else its cell."""
    cell = lay.place(name, x, y)
    return Mos(cell, x, y) if name.split("_")[1][0] in "np" else cell


def trunk_spans(xt0):
    """x spans of the trunks from xt0, vss to vdd: a lower pin's trunk lies further left."""
    return {"vss": (xt0, xt0 + 1.0), "outp": (xt0 + 2.5, xt0 + 5.5),
            "vga": (xt0 + 7.5, xt0 + 8.5), "vgb": (xt0 + 10.0, xt0 + 11.0),
            "outn": (xt0 + 12.5, xt0 + 15.5), "cms": (xt0 + 17.5, xt0 + 18.5),
            "vdd": (xt0 + 20.0, xt0 + 22.0)}


# Both sides' binary C banks share one array of unit capacitors, 14 x 14 with
# a ring of dummies; columns of one side each (a b b a repeated), top plates
# strapped up each column on met4, bottom plates by met2 lines beside each
# column down to the buses (one a bottom-plate net). The trunks stand 12 um
# right of the last column.
class Bank:
    """A passives leaf's C bank array, its buses and its output buses."""

    NCOL = 14                              # with the ring of dummies
    SIDE_A = [0, 3, 4, 7, 8, 11]           # active columns (0..11) of side a
    SIDE_B = [1, 2, 5, 6, 9, 10]
    TOPW = 0.33                            # top-plate strap width
    LINE_W = 0.30                          # column line width

    # unit: the device; pitch (x, y); origin: centre of column 0, row 0; in the
    # unit's frame, topx: top-plate strap (its met4) centre, botx1: east edge
    # of its met4 bottom-plate strip, plate_x1: inside the east edge of its
    # met3, line_x: met2 lines beside a column by their number; riser: the
    # output riser's via from the end row
    def __init__(self, unit, pitch, origin, topx, botx1, plate_x1, line_x, riser):
        self.unit, self.topx, self.botx1, self.plate_x1 = unit, topx, botx1, plate_x1
        self.line_x, self.riser = line_x, riser
        self.colx = [origin[0] + pitch[0] * i for i in range(self.NCOL)]
        self.rowy = [origin[1] + pitch[1] * j for j in range(self.NCOL)]
        self.bus_y = self.buses()
        xt0 = self.colx[-1] + 12.0                # the trunks, right of the array
        self.tr = trunk_spans(xt0)
        self.w_cell = xt0 + 24.0                  # the cell's right edge

    @staticmethod
    def plan():
        """{(column jj of a side, row r): net}, the same for both sides."""
        # each bit point-symmetric about the array's centre (bit 0 against a
        # spare), five spares (shorted, on the output), fixed units in the rest
        plan = {}
        for jj in range(6):
            for r in range(12):
                net = "f"
                if jj == 0:
                    net = {5: "n2", 6: "n2", 4: "n1", 0: "s", 11: "s"}.get(r, "f")
                elif jj == 5:
                    net = {5: "n2", 6: "n2", 7: "n1", 0: "s", 11: "s"}.get(r, "f")
                elif jj in (1, 4):
                    net = "n4" if 2 <= r <= 9 else "f"
                elif jj == 2:
                    net = {3: "n3", 4: "n3", 7: "n3", 8: "n3", 6: "n0"}.get(r, "f")
                else:
                    net = {3: "n3", 4: "n3", 7: "n3", 8: "n3", 5: "s"}.get(r, "f")
                plan[jj, r] = net
        return plan

    @staticmethod
    def buses():
        """Bus centres by net, top to bottom."""
        # vga lies below vgb so that its trunk ends under the vgb bus
        nets = ["n4b", "n3b", "n2b", "n1b", "n0b", "vgb", None, "vga",
                "n0a", "n1a", "n2a", "n3a", "n4a"]
        return {n: BUS0 + (len(nets) - 1 - k) * BUS_P for k, n in enumerate(nets) if n}

    def draw(self, L, xo):
        """The array and its output buses; returns the switch row, its lines noted as taken."""
        row = Row(L)
        taken, users = row.taken, row.users
        plan, bus_y, colx, rowy = self.plan(), self.bus_y, self.colx, self.rowy
        topx, botx1, topw, n = self.topx, self.botx1, self.TOPW, self.NCOL
        for i in range(n):
            for j in range(n):
                device(L, self.unit, colx[i], rowy[j])

        # -- ring of dummies: both plates on vss through metal 4 ------------------
        for j in (0, n - 1):
            L.hwire(M4, colx[0] + topx - topw / 2, colx[-1] + botx1, rowy[j], 1.0)
        for i in (0, n - 1):
            L.vwire(M4, colx[i] + topx, rowy[0], rowy[-1], topw)
            for j in range(1, n - 1):
                L.hwire(M4, colx[i] + topx - topw / 2, colx[i] + botx1, rowy[j], 1.0)

        # -- active columns -------------------------------------------------------
        # the virtual-ground line farthest from the column's own bit plates
        order = ["n1", "n0", "n4", "n3", "n2", "f"]
        for side, cols in (("a", self.SIDE_A), ("b", self.SIDE_B)):
            for jj, c in enumerate(cols):
                x = colx[c + 1]
                # top plates: the units' met4 strips joined up the column
                L.vwire(M4, x + topx, rowy[1], rowy[12], topw)
                present = {plan[jj, r] for r in range(12)}
                nets = [m for m in order if m in present]
                for k, net in enumerate(nets):
                    lx = x + self.line_x[len(nets)][k]
                    full = "vg" + side if net == "f" else net + side
                    taken.append(lx)
                    users[full].append(lx)
                    rows = [r for r in range(12) if plan[jj, r] == net]
                    L.vwire(M2, lx, bus_y[full] - 0.2, rowy[max(rows) + 1] + 0.2, self.LINE_W)
                    L.via(lx, bus_y[full], 2, 3)
                    for r in rows:
                        y = rowy[r + 1]
                        L.rect(M3, x + self.plate_x1, y - 0.4, lx + 0.25, y + 0.4)
                        L.via(lx, y, 2, 3)
                # spares: bottom plate on the top plate (a shorted dummy)
                for r in range(12):
                    if plan[jj, r] == "s":
                        L.hwire(M4, x + topx - topw / 2, x + botx1, rowy[r + 1], 1.0)
                # riser to the output bus: side a up over the top ring, b down
                if side == "a":
                    yv = rowy[12] + self.riser
                    L.vwire(M4, x + topx, rowy[12], yv, topw)
                    L.via(x + topx, yv, 4, 5)
                    L.vwire(M5, x + topx, yv - 0.8, rowy[13], 1.6)
                else:
                    yv = rowy[1] - self.riser
                    L.vwire(M4, x + topx, yv, rowy[1], topw)
                    L.via(x + topx, yv, 4, 5)
                    L.vwire(M5, x + topx, rowy[0], yv + 0.8, 1.6)
        self.outputs(L, xo)
        return row

    def outputs(self, L, xo):
        """Output buses over the rings (outn's via xo past the array); the ring to the vss rail."""
        colx, rowy, topx, tr = self.colx, self.rowy, self.topx, self.tr
        L.hwire(M5, colx[self.SIDE_A[0] + 1] + topx - 0.8, tr["outp"][1], rowy[13], 4.0)
        xo = colx[-1] + xo
        L.hwire(M5, colx[self.SIDE_B[0] + 1] + topx - 0.8, xo + 0.8, rowy[0], 4.0)
        L.via(xo, rowy[0], 4, 5)
        xn = sum(tr["outn"]) / 2
        L.hwire(M4, xo - 0.6, xn + 0.6, rowy[0], 1.2)
        L.via(xn, rowy[0], 4, 5)
        xr = colx[0] + topx
        L.vwire(M4, xr, sum(VSS_RAIL) / 2, rowy[0], 0.5)
        L.via(xr, sum(VSS_RAIL) / 2, 1, 4, pad=0.32)

    def bus_lines(self, row):
        """The met3 buses across their users in the row; vga and vgb on to their trunks."""
        tr = self.tr
        for net, y in self.bus_y.items():
            xs = row.users[net]
            x1 = sum(tr[net]) / 2 + 0.5 if net in ("vga", "vgb") else max(xs) + 0.25
            row.L.hwire(M3, min(xs) - 0.25, x1, y, BUS_W)


class Row:
    """Devices along y = ROW_Y between the rails, with gate stubs down and risers up."""

    def __init__(self, L, taken=None):
        self.L = L
        self.taken = [] if taken is None else taken   # x of met2 lines and risers
                                                      # in the bus region
        self.bus_y = Bank.buses()
        self.users = {n: [] for n in self.bus_y}      # x of each bus's lines
        self.stubs = []               # (net, x, y) of gate and output vias
        self.x0, self.x1 = 1e9, -1e9

    def pick(self, xa, xb, clear=0.8, keep=True):
        """An x from xa towards xb (up or down) at least clear from every taken x, or None."""
        sign = 1 if xb >= xa else -1
        x = xa
        while (x - xb) * sign <= 1e-9:
            if all(abs(x - t) >= clear for t in self.taken):
                if keep:
                    self.taken.append(x)
                return x
            x += 0.05 * sign
        return None

    def fits(self, x0, nname, pname, both):
        """Whether a gate placed from x0 finds room for its risers."""
        trial = Row(Layout(gdstk.Cell("trial"), None, self.L.devices), list(self.taken))
        (ux0, ux1, _), (lx0, lx1, _), _ = trial.tg(x0, nname, pname, "", "", not both)
        xu = trial.pick(ux0, ux1)
        return xu is not None and (not both or trial.pick(lx0, lx1) is not None)

    def mos(self, name, x, kind):
        """A transistor (kind "n" or "p") on the row, its ring's metal on the vss or vdd rail."""
        d = device(self.L, name, x, ROW_Y)
        g = d.guard[0]
        rail, far = (VSS_RAIL[0], g[3]) if kind == "n" else (VDD_RAIL[1], g[1])
        self.L.rect(M1, g[0], rail, g[2], far)
        self.x0, self.x1 = min(self.x0, d.bx0), max(self.x1, d.bx1)
        return d

    def gate_via(self, net, xv, yv):
        """A gate's via to met2 and its stub to the channel."""
        self.L.via(xv, yv, 1, 2, pad=0.32)
        self.stubs.append((net, xv, yv))

    def n_gate(self, n, net):
        """An NMOS's gate pads joined, to one via."""
        # fingers of l = 0.15 are contacted at alternate ends, so both rows of
        # pads join beside the ring
        L = self.L
        bp = n.bot_pads
        if len(n.strips) >= 3:
            tp = n.top_pads
            xj = n.bx0 - 0.35
            L.rect(M1, xj - 0.115, tp[0][1], tp[-1][2], tp[0][3])
            L.rect(M1, xj - 0.115, bp[0][1], bp[-1][2], bp[0][3])
            L.rect(M1, xj - 0.115, bp[0][1], xj + 0.115, tp[0][3])
            xv = xj
        else:
            self.top_bar(n)
            xv = (bp[0][0] + bp[0][2]) / 2
        self.gate_via(net, xv, bp[0][3] - 0.16)

    def top_bar(self, d):
        """The top gate pads joined, at least 0.37 wide (met1 minimum area)."""
        tp = d.top_pads
        x0, x1 = tp[0][0], tp[-1][2]
        if x1 - x0 < 0.37:
            c = (x0 + x1) / 2
            x0, x1 = c - 0.185, c + 0.185
        self.L.rect(M1, x0, tp[0][1], x1, tp[0][3])

    def p_gate(self, p, net):
        """Join a PMOS's gate pads, top and bottom."""
        self.top_bar(p)
        bp = p.bot_pads
        if len(bp) > 1:
            self.L.rect(M1, bp[0][0], bp[0][1], bp[-1][2], bp[0][3])
        self.gate_via(net, (bp[0][0] + bp[0][2]) / 2, bp[0][3] - 0.16)

    def extent(self, name, left=0.0):
        """A device's reach left (plus left) and right of its origin."""
        (x0, _), (x1, _) = self.L.devices.cell(name).bounding_box()
        return -x0 + left, x1

    def tg(self, x0, nname, pname, ngate, pgate, upper_odd):
        """A transmission gate from x0, NMOS left of PMOS; returns its two bars and its end."""
        # even strips are one terminal, odd strips the other
        L = self.L
        nl, nr = self.extent(nname, 0.5)
        pl, pr = self.extent(pname)
        n = self.mos(nname, x0 + nl, "n")
        p = self.mos(pname, x0 + nl + nr + ROW_GAP + pl, "p")
        h = (n.dy1 - n.dy0) / 2
        if h < 0.45:
            return self.tg_narrow(n, p, ngate, pgate)
        self.n_gate(n, ngate)
        self.p_gate(p, pgate)
        yu, yl = ROW_Y + h - 0.25, ROW_Y - h + 0.25
        even = n.strips[0::2] + p.strips[0::2]
        odd = n.strips[1::2] + p.strips[1::2]
        up, lo = (odd, even) if upper_odd else (even, odd)
        for xs, y in ((up, yu), (lo, yl)):
            for xv in xs:
                L.via(xv, y, 1, 2, pad=0.32)
            L.hwire(M2, min(xs) - 0.16, max(xs) + 0.16, y, 0.32)
        return (min(up), max(up), yu), (min(lo), max(lo), yl), p.bx1

    def tg_narrow(self, n, p, ngate, pgate):
        """A transmission gate of one finger a side whose strips are too short for two vias."""
        # one 0.26 via a strip at the row's centre, strip 0 up to the upper
        # bar, strip 1 down to the lower one; the gate vias step out sideways,
        # the NMOS's to the left and the PMOS's to the right
        L, y0 = self.L, ROW_Y
        for d, dx in ((n, -0.8), (p, 0.85)):
            self.top_bar(d)
            b = d.bot_pads[0]
            xv, yv = (b[0] + b[2]) / 2 + dx, b[3] - 0.16
            L.rect(M1, min(b[0], xv - 0.16), b[1], max(b[2], xv + 0.16), b[3])
            self.gate_via(ngate if d is n else pgate, xv, yv)
        yu, yl = y0 + 0.55, y0 - 0.55
        for k, y in ((0, yu), (1, yl)):
            xs = (n.strips[k], p.strips[k])
            for xv in xs:
                L.box(M1, xv, y0, 0.26, 0.36)
                L.box(VIA1, xv, y0, 0.15, 0.15)
                L.rect(M2, xv - 0.13, min(y0 - 0.18, y - 0.16), xv + 0.13, max(y0 + 0.18, y + 0.16))
            # as tall as a via 2's pad, which a riser may place on it
            L.hwire(M2, xs[0] - 0.13, xs[1] + 0.13, y, 0.40)
        return ((n.strips[0], p.strips[0], yu), (n.strips[1], p.strips[1], yl), p.bx1)

    def inv(self, x0, nname, pname, net_in, net_out):
        """An inverter from x0: sources to the rings' metal, drains on met2."""
        L = self.L
        nl, nr = self.extent(nname)
        pl, pr = self.extent(pname)
        n = self.mos(nname, x0 + nl, "n")
        p = self.mos(pname, x0 + nl + nr + 1.6 + pl, "p")
        # sources: an L of met1 that keeps clear of the gate pad
        s0, g = n.strips[0], n.guard[0]
        L.rect(M1, s0 - 0.38, n.dy0, s0 + 0.115, n.dy0 + 0.23)
        L.rect(M1, s0 - 0.38, g[3] - 0.03, s0 - 0.15, n.dy0 + 0.23)
        t1, g = p.strips[1], p.guard[0]
        L.rect(M1, t1 - 0.115, p.dy1 - 0.23, t1 + 0.38, p.dy1)
        L.rect(M1, t1 + 0.15, p.dy1 - 0.23, t1 + 0.38, g[1] + 0.03)
        # drains
        d0, d1 = n.strips[1], p.strips[0]
        L.via(d0, ROW_Y, 1, 2, pad=0.32)
        L.via(d1, ROW_Y, 1, 2, pad=0.32)
        L.hwire(M2, d0 - 0.16, d1 + 0.16, ROW_Y, 0.32)
        xo = (n.bx1 + p.bx0) / 2
        self.stubs.append((net_out, xo, ROW_Y))
        # gates: a Z of met1 through the gap
        a, b = n.bot_pads[0], p.bot_pads[0]
        L.rect(M1, a[0], a[1], xo + 0.115, a[3])
        L.rect(M1, xo - 0.115, min(a[1], b[1]), xo + 0.115, max(a[3], b[3]))
        L.rect(M1, xo - 0.115, b[1], b[2], b[3])
        self.top_bar(n)
        self.top_bar(p)
        self.gate_via(net_in, (a[0] + a[2]) / 2, a[3] - 0.16)
        return p.bx1

    def switches(self, x, groups, gates, channel, pins):
        """Each group's inverter and its gates (sides a, b) from x, then the channel."""
        # groups: (key, inverter N and P, gate N and P, kind). A "bit" gate's
        # upper bar rises to bus nKEYSIDE, its lower one on met3 over it to
        # vgSIDE; another kind's upper bar rises to vgSIDE and its lower bar
        # is a tap (by kind, side), or for "rst" a bridge to met4 below the
        # row (by side). gates: kind -> inverter in, inverter out, TG NMOS
        # gate, TG PMOS gate. Returns the taps and the bridges.
        L, bus_y, users = self.L, self.bus_y, self.users
        taps, bridges = {}, {}
        for key, ni, pi, nt, pt, kind in groups:
            if kind == "bit":
                din = ng = "d" + key
                dout = pg = "d" + key + "b"
            else:
                din, dout, ng, pg = gates[kind]
            x = self.inv(x, ni, pi, din, dout) + ROW_GAP + 0.6
            for side in "ab":
                vg = "vg" + side
                while not self.fits(x, nt, pt, kind == "bit"):
                    x += 0.5
                (ux0, ux1, yu), (lx0, lx1, yl), x1 = self.tg(x, nt, pt, ng, pg, kind != "bit")
                x = x1 + ROW_GAP + 0.6
                up = "n" + key + side if kind == "bit" else vg
                xu = self.pick(ux0, ux1)
                L.vwire(M2, xu, yu, bus_y[up] + 0.2, 0.3)
                L.via(xu, bus_y[up], 2, 3)
                users[up].append(xu)
                if kind == "bit":
                    # the virtual-ground side climbs on met3 over the upper bar
                    xl = self.pick(lx0, lx1)
                    L.via(xl, yl, 2, 3)
                    L.vwire(M3, xl, yl, Y_HOP, 0.4)
                    L.via(xl, Y_HOP, 2, 3)
                    L.vwire(M2, xl, Y_HOP, bus_y[vg] + 0.2, 0.3)
                    L.via(xl, bus_y[vg], 2, 3)
                    users[vg].append(xl)
                    continue
                L.via(lx0, yl, 2, 3)
                if kind == "rst":
                    yb = ROW_Y - (3.5 if side == "a" else 1.5)
                    L.vwire(M3, lx0, yb, yl, 0.5)
                    L.via(lx0, yb, 3, 4)
                    bridges[side] = (lx0, yb)
                    self.taken.append(lx0)
                else:
                    taps[kind, side] = (lx0, yl)
            x += 2.0
        self.channel(channel, pins)
        return taps, bridges

    def channel(self, nets, pins):
        """Gate lines on met1 from CH0 up, stubs down to them; the pins' to the left edge."""
        L = self.L
        ch_y = {n: CH0 + k * CH_P for k, n in enumerate(nets)}
        span = {}
        for net, xs, ys in self.stubs:
            y = ch_y[net]
            L.vwire(M2, xs, y - 0.16, ys, 0.3)
            L.via(xs, y, 1, 2, pad=0.32)
            a, b = span.get(net, (xs, xs))
            span[net] = (min(a, xs), max(b, xs))
        for net, (a, b) in span.items():
            a -= 0.16
            if net in pins:
                a = 0.0
                L.label(net, 1, 0.3, ch_y[net])
            L.hwire(M1, a, b + 0.16, ch_y[net], CH_W)


def resistor_dummies(L, px, n, ytop, ybot, reach, ring):
    """Dummies -1 and n, heads on the ring; the ring's left side (x0, bottom) to y = 0."""
    for p in (-1, n):
        for y in (ytop, ybot):
            side = -1 if p < 0 else 1
            L.rect(M1, px(p), y - 0.5, px(p) + side * reach, y + 0.5)
    L.rect(M1, ring[0], 0.0, ring[0] + 0.23, ring[1])


def sense_outputs(L, px, ytop, lines, unit, yc, plate, caps, tr):
    """The sense network's ends to their trunks, and its caps; returns the cms line's y."""
    # lines: net -> (position, line y), each end up past the ring on met2 and
    # right to its trunk in tr (outputs on up to met5); caps (net, x, strap
    # y) of the device unit at yc: top plate up on met4 and across to the
    # output's trunk, bottom plate (met3, plate um right of the centre) up
    # to the cms line
    for net, (p, y) in lines.items():
        L.via(px(p), ytop, 1, 2, pad=0.32)
        L.vwire(M2, px(p), ytop, y + 0.2, 0.3)
        x1 = sum(tr[net]) / 2
        L.hwire(M2, px(p) - 0.15, x1 + 0.3, y, 0.4)
        L.via(x1, y, 2, 5 if net != "cms" else 3, pad=0.32)
    cms_y = lines["cms"][1]
    for net, xc, yt in caps:
        device(L, unit, xc, yc)
        L.vwire(M4, xc - 0.73, yc, yt + 0.25, 0.33)
        x1 = sum(tr[net]) / 2
        L.hwire(M4, xc - 0.9, x1 + 0.6, yt, 0.5)
        L.via(x1, yt, 4, 5)
        L.rect(M3, xc + plate, yc, xc + plate + 0.32, cms_y + 0.25)
        L.via(xc + plate + 0.16, cms_y, 2, 3)
    return cms_y


def facing_trunks(row, bank, cms_y, bridges):
    """The trunks to their pins; the rails and the vss line into them; the reset bridges."""
    L, rowy, bus_y, tr, w_cell = row.L, bank.rowy, bank.bus_y, bank.tr, bank.w_cell
    top = {"vss": VSS_RAIL[1], "outp": rowy[13] + 2.0, "vga": bus_y["vga"] + 0.25,
           "vgb": bus_y["vgb"] + 0.25, "outn": rowy[0] + 0.6, "cms": cms_y + 0.2,
           "vdd": VDD_RAIL[1]}
    for net, (x0, x1) in tr.items():
        y = PIN_Y[net]
        metal = M5 if net in ("outp", "outn") else M3
        bottom = 0.0 if net == "vss" else y - 1.0
        L.rect(metal, x0, bottom, x1, top[net])
        L.rect(M3, x0, y - 1.0, w_cell, y + 1.0)
        if metal == M5:
            L.via((x0 + x1) / 2, y, 3, 5, pad=0.32)
        L.label(net, 3, w_cell - 0.5, y)
    # rails and the vss line into the trunks
    L.hwire(M1, 3.0, tr["vss"][1], sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
    L.hwire(M1, row.x0 - 0.5, tr["vdd"][1], sum(VDD_RAIL) / 2, VDD_RAIL[1] - VDD_RAIL[0])
    L.via(sum(tr["vss"]) / 2, sum(VSS_RAIL) / 2, 1, 3, pad=0.32)
    L.via(sum(tr["vdd"]) / 2, sum(VDD_RAIL) / 2, 1, 3, pad=0.32)
    L.hwire(M1, 0.0, tr["vss"][1], 0.4, 0.8)
    L.via(sum(tr["vss"]) / 2, 0.5, 1, 3, pad=0.32)
    # reset switches to the outputs
    for side, net in (("a", "outp"), ("b", "outn")):
        x, y = bridges[side]
        x1 = sum(tr[net]) / 2
        L.hwire(M4, x - 0.25, x1 + 0.6, y, 0.5)
        L.via(x1, y, 4, 5)


# -- a two-stage OTA (ota1, ota2) ----------------------------------------------------

OTA_PORT = {"vga": "inn", "vgb": "inp"}    # the OTA's names of two facing pins


# An OTA's frame: side a's design drawn as is and mirrored about the axis
# y = y0 for side b, the main column's left edge xm, and the x of its met3
# trunks by net (out and x are side a's, mirrored for b; inp and inn the
# pair's gates; cs, ib, vdd and vss shared).
class Ota:
    """An OTA's frame, its side-mirrored devices, PMOS rows, input pair and pins."""

    def __init__(self, y0, xm, trunks):
        self.y0, self.xm, self.x = y0, xm, trunks

    def y(self, s, y):
        """Side a's design y on side s (+1 for a, -1 for b)."""
        return y if s > 0 else 2 * self.y0 - y

    def place(self, lay, s, name, x, y, rotation=0.0, x_reflection=False):
        """A device of side a's design, mirrored about the axis for side b."""
        if s > 0:
            return Dev(lay, name, x, y, rotation, x_reflection)
        return Dev(lay, name, x, self.y(s, y), -rotation, not x_reflection)

    def pmos_row(self, lay, s, m7, ms, x, yp, well, lanes, out, xn):
        """Side s's PMOS row: M7 (m7 at x) and the start-up device MS (ms) in one well."""
        # M7: vdd on even strips, out on odd; MS: cs, xn, cs, xn, cs; the
        # well well um each way of yp; lanes: out, vdd, xn and cs, um below,
        # above, below and above yp
        Y, X = (lambda v: self.y(s, v)), self.x
        a = self.place(lay, s, m7, x, yp)
        b = self.place(lay, s, ms, a.box[2] + 0.6 - bbox(lay.devices.cell(ms))[0], yp)
        lay.rect(NWELL, self.xm, Y(yp - well), b.box[2], Y(yp + well))
        own_mos(a, [("vdd" if k % 2 == 0 else out) for k in range(a.nstrips)],
                ["ib"] * a.npads("top"))
        own_mos(b, ["cs", xn, "cs", xn, "cs"], ["ib"] * 4)
        lay.ring_metal(a, "vdd")
        lay.ring_metal(b, "vdd")
        strips_to(lay, a, range(1, a.nstrips, 2), Y(yp - lanes[0]), out, X["out"])
        ring_lane(lay, ((a, range(0, a.nstrips, 2)), (b, ())), Y(yp + lanes[1]), "vdd", X["vdd"])
        strips_to(lay, b, (1, 3), Y(yp - lanes[2]), xn, X["x"])
        strips_to(lay, b, (0, 2, 4), Y(yp + lanes[3]), "cs", X["cs"])
        xa0, _, yc = gate_bar(lay, a, range(a.npads("top")), "top", "ib")
        xb0, _, _ = gate_bar(lay, b, range(4), "top", "ib")
        lay.via(xa0 + 0.3, yc, 1, 2, "ib")
        lay.via(xb0 + 0.3, yc, 1, 2, "ib")
        lay.to_trunk(yc, xa0 + 0.1, X["ib"], "ib")

    def pair(self, lay, name, units, dy, vss_y):
        """The input pair in two rows about the axis; returns its gate lanes' y by net."""
        # units: the rows' two-finger units (A: inp, drain xa; B: inn, xb),
        # row 1 below and row 2 above, a dummy finger at each end; the rows
        # share a guard-ring side (cs). Drains on lanes dy below (xa) and
        # above (xb) each row's centre; the outer ring to vss at vss_y.
        X = self.x
        h = bbox(lay.devices.cell(name))
        pitch = (h[3] - h[1]) - 0.53
        xc = self.xm + 0.29 + 0.8 + (h[2] - h[0]) / 2
        rows = []
        for yr, row in ((self.y0 - pitch / 2, units[0]), (self.y0 + pitch / 2, units[1])):
            pair = Dev(lay, name, xc, yr)
            strip_nets = ["cs"] * (2 * len(row) + 3)
            gate_nets = ["cs"] * (2 * len(row) + 2)
            for u, c in enumerate(row):
                strip_nets[2 + 2 * u] = "xa" if c == "A" else "xb"
                gate_nets[1 + 2 * u] = gate_nets[2 + 2 * u] = "inp" if c == "A" else "inn"
            own_mos(pair, strip_nets, gate_nets)
            lay.ring_metal(pair, "cs")
            bridge(lay, pair, 0, "top", "cs")
            bridge(lay, pair, len(strip_nets) - 1, "top", "cs")
            rows.append((pair, strip_nets, gate_nets))
        (p1, s1, g1), (p2, s2, g2) = rows
        ly = lambda pair: {"xa": pair.y - dy, "xb": pair.y + dy, "cs": pair.y}
        for pair, sn, _ in rows:
            for k, net in enumerate(sn):
                strip_via(lay, pair, k, ly(pair)[net], net)
        last = lambda pair, sn, net: max(pair.strip(k)[2] for k, n in enumerate(sn)
                                         if n == net) + 0.2
        # the rows' drains meet on met3 over the left dummies; xa leaves from
        # row 1 to side a's trunk, xb from row 2 to side b's
        d0 = p1.pad(0, "top")
        xv = {"xa": mid(d0)[0] - 0.8, "xb": mid(d0)[0] + 0.8}
        for net, outer, inner in (("xa", p1, p2), ("xb", p2, p1)):
            so, si = (s1, s2) if outer is p1 else (s2, s1)
            yo, yi = ly(outer)[net], ly(inner)[net]
            lay.to_trunk(yo, last(outer, so, net), X["x"], net)
            lay.lane(yi, xv[net] - 0.2, last(inner, si, net), net)
            lay.trunk(xv[net], min(yo, yi) - 0.25, max(yo, yi) + 0.25, net)
            lay.via(xv[net], yo, 2, 3, net)
            lay.via(xv[net], yi, 2, 3, net)
        # sources: one lane a row, through the rings to the cs trunk
        for pair, _, _ in rows:
            ring_lane(lay, ((pair, ()),), pair.y, "cs", X["cs"])
        # gates: A (inp) from each row's lower pads, B (inn) from its upper pads
        ys = {}
        for pair, _, gn in rows:
            for side, net in (("bot", "inp"), ("top", "inn")):
                xs = [pad_via(lay, pair, f, side, net) for f, n in enumerate(gn) if n == net]
                y = xs[0][1]
                ys.setdefault(net, []).append(y)
                lay.to_trunk(y, max(x for x, _ in xs) + 0.2, X[net], net)
        # outer guard ring to vss
        g0 = p1.box[1] - 0.8 - 0.29
        g1 = p2.box[3] + 0.8 + 0.29
        x1 = p1.box[2] + 0.8 + 0.29
        lay.tap_ring(self.xm, g0, x1, g1, "vss")
        lay.via(x1 - 0.145, vss_y, 1, 2, "vss", tall=True)
        lay.to_trunk(vss_y, x1 - 0.3, X["vss"], "vss")
        return ys

    def pins(self, lay, x_vcm, x1):
        """Labels of the facing pins and of vcm and ib at the top; the cell's extent to x1."""
        top = 2 * self.y0
        for net, y in PIN_Y.items():
            lay.label(OTA_PORT.get(net, net), 3, 1.0, y)
        lay.label("vcm", 3, x_vcm, top - 0.5)
        lay.label("ib", 3, self.x["ib"], top - 0.5)
        lay.cell.add(gdstk.rectangle((0, 0), (x1, top), layer=OUTLINE[0], datatype=OUTLINE[1]))


def abba(lay, name, x0, pitch, y, a, b, lane_y):
    """Four one-finger devices NAME in A B B A; returns their x extent and gate vias' y."""
    # from x0, pitch apart; a, b: (drain, source, gate) nets; drains outward;
    # each strip to its net's lane in lane_y; A's gate from its top pad, B's
    # from its bottom one
    xs = []
    for k, c in enumerate("ABBA"):
        d = Dev(lay, name, x0 + pitch * k, y)
        dn, sn, gn = a if c == "A" else b
        sl = [dn, sn] if k < 2 else [sn, dn]
        own_mos(d, sl, [gn])
        for j, net in enumerate(sl):
            strip_via(lay, d, j, lane_y[net], net)
            xs.append(d.strip(j))
        if c == "A":
            _, ya = pad_via(lay, d, 0, "top", gn)
        else:
            _, yb = pad_via(lay, d, 0, "bot", gn)
    return min(r[0] for r in xs) - 0.2, max(r[2] for r in xs) + 0.2, ya, yb
