# ------------------------------------------------------------------------------
#  troq_qvco.py   Drawn QVCO core, cores, couplers, varactors and banks
# ------------------------------------------------------------------------------

import math
import os

import pya

TECHNOLOGY = "sg13g2"
LIBRARY    = "SG13_dev"
OUTPUT     = globals().get("output", "build/layout/troq_qvco.gds")    # klayout -rd output=PATH

# ------------------------------------------------------------------------------
#  Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS     = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
LABEL_TYPE = 25

# cut layer above each metal: size, space, narrow and endcap enclosure below and above
CUTS = {
    "m1":  ("via1", 0.19, 0.29, (0.01, 0.05), (0.005, 0.05)),
    "m2":  ("via2", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "m3":  ("via3", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "m4":  ("via4", 0.19, 0.29, (0.005, 0.05), (0.005, 0.05)),
    "m5":  ("tv1", 0.42, 0.42, (0.10, 0.10), (0.42, 0.42)),
    "tm1": ("tv2", 0.90, 1.06, (0.50, 0.50), (0.50, 0.50)),
}
MIN_WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}

CONTACT       = 0.16
CONTACT_SPACE = 0.20


def nm(value):
    return 5 * int(round(value * 200))


# ------------------------------------------------------------------------------
#  Canvas: shapes by net, shorts check and vias where a net's metals overlap
# ------------------------------------------------------------------------------

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.library = pya.Library.library_by_name(LIBRARY)
        if self.library is None:
            raise RuntimeError(f"PCell library {LIBRARY} not found (set KLAYOUT_PATH to the kit's klayout folder)")
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.wires = {metal: [] for metal in METALS}
        self.flip = False
        self.shift = 0.0
        self.names = {}
        self.prefix = ""
        self.variants = {}

    def net(self, name):
        if name in self.names:
            return self.names[name]
        return name if name in GLOBALS else self.prefix + name

    # coordinates of the half being drawn: mirrored about x = 0 for the Q half
    def x(self, value):
        return self.shift - value if self.flip else self.shift + value

    def box(self, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        return pya.Box(nm(left), nm(min(y1, y2)), nm(right), nm(max(y1, y2)))

    def rect(self, layer, x1, y1, x2, y2):
        shape = self.box(x1, y1, x2, y2)
        self.cell.shapes(self.index[layer]).insert(shape)
        return shape

    def wire(self, layer, net, x1, y1, x2, y2):
        shape = self.rect(layer, x1, y1, x2, y2)
        self.wires[layer].append((self.net(net), shape))
        return shape

    def pcell(self, name, x, y, rotation=0, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            pid = self.library.layout().pcell_id(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, pid, params)
        trans = pya.Trans(rotation, False, nm(x), nm(y))
        if self.flip:
            trans = pya.Trans(pya.Trans.M90, nm(self.shift), 0) * trans
        else:
            trans = pya.Trans(nm(self.shift), 0) * trans
        self.cell.insert(pya.CellInstArray(self.variants[key], trans))
        return self.layout.cell(self.variants[key])

    def label(self, layer, net, x, y):
        number = LAYERS[layer][0]
        text_layer = self.layout.layer(number, LABEL_TYPE)
        self.cell.shapes(text_layer).insert(pya.Text(net, nm(self.x(x)), nm(y)))

    # --------------------------------------------------------------------------
    #  finishing
    # --------------------------------------------------------------------------

    def check_shorts(self):
        problems = []
        for layer, items in self.wires.items():
            nets = {}
            for net, shape in items:
                nets.setdefault(net, pya.Region()).insert(shape)
            names = sorted(nets)
            for net in names:
                nets[net].merge()
            for first in range(len(names)):
                for second in range(first + 1, len(names)):
                    touching = nets[names[first]].interacting(nets[names[second]])
                    if not touching.is_empty():
                        problems.append(f"{layer}: {names[first]} touches {names[second]} at {touching.bbox()}")
        if problems:
            raise RuntimeError("shorts in the drawing:\n  " + "\n  ".join(problems[:20]))

    def make_vias(self):
        for lower, (cut, size, space, enclose_low, enclose_high) in CUTS.items():
            upper = METALS[METALS.index(lower) + 1]
            tops = {}
            for net, shape in self.wires[upper]:
                tops.setdefault(net, []).append(shape)
            accepted = []
            grid = {}
            pitch = nm(size + space)
            for net, shape in self.wires[lower]:
                for other in tops.get(net, []):
                    overlap = shape & other
                    if overlap.empty():
                        continue
                    for point in via_points(overlap, size, space, enclose_low, enclose_high):
                        cell_key = (point[0] // pitch, point[1] // pitch)
                        near = [grid.get((cell_key[0] + i, cell_key[1] + j), []) for i in (-1, 0, 1) for j in (-1, 0, 1)]
                        if any(abs(p[0] - point[0]) < pitch and abs(p[1] - point[1]) < pitch for group in near for p in group):
                            continue
                        grid.setdefault(cell_key, []).append(point)
                        accepted.append(point)
            half = nm(size) // 2
            for cx, cy in accepted:
                self.cell.shapes(self.index[cut]).insert(pya.Box(cx - half, cy - half, cx - half + nm(size), cy - half + nm(size)))


def via_points(box, size, space, enclose_low, enclose_high):
    """Via centres in nm inside box, every via enclosed by both metals."""
    narrow = max(enclose_low[0], enclose_high[0])
    endcap = max(enclose_low[1], enclose_high[1])
    width, height = box.width() / 1000, box.height() / 1000
    best = []
    for ex, ey in ((narrow, endcap), (endcap, narrow)):
        usable_x, usable_y = width - 2 * ex, height - 2 * ey
        if usable_x < size - 1e-9 or usable_y < size - 1e-9:
            continue
        count_x = int((usable_x + space) / (size + space) + 1e-9)
        count_y = int((usable_y + space) / (size + space) + 1e-9)
        if count_x * count_y > len(best):
            centre_x, centre_y = 5 * (box.center().x // 5), 5 * (box.center().y // 5)
            pitch = nm(size + space)
            best = [(centre_x + int((i - (count_x - 1) / 2) * pitch), centre_y + int((j - (count_y - 1) / 2) * pitch))
                    for i in range(count_x) for j in range(count_y)]
    return best


# ------------------------------------------------------------------------------
#  Transistor rows
# ------------------------------------------------------------------------------

class Unit:
    """One PCell NMOS: finger width, length, fingers and nets."""

    def __init__(self, finger, length, fingers, drain, gate, source):
        self.finger, self.length, self.fingers = finger, length, fingers
        self.drain, self.gate, self.source = drain, gate, source

    @property
    def pitch(self):
        return self.length + 0.38

    @property
    def width(self):
        return self.fingers * self.pitch + 0.3


class Resistor:
    """One upright rhigh PCell in a row, its top head on a track above the row and its
    bottom head on a track below. Its finger is the height that it takes in the row,
    as a transistor's finger width is."""

    def __init__(self, size, top, bottom):
        self.body, self.length = size
        self.top, self.bottom = top, bottom

    @property
    def finger(self):
        return self.length + 0.5

    @property
    def width(self):
        return self.body + 0.4


class Tap:
    """A substrate tie at the left end of a row, as tall as the row's tallest device.
    The tank row's 32 um cascode fingers and the bank's 24 and 48 um switch fingers
    reach beyond 20 um of the tie under their row (LU.b); this one is 13 to 14 um from
    the farthest of them. Its M1 runs down to the row's VSS track."""

    finger = 0.0
    width = 0.6


TRACK_SPACE = 0.4
STRIP_PAD   = 0.21


def mos_unit(cv, unit, x, y):
    """Place one transistor with its gate fingers joined below; returns strip x positions and nets."""
    cv.pcell("nmos", x, y, model="sg13_lv_nmos",
             w=f"{unit.finger * unit.fingers:.3f}u", l=f"{unit.length:.3f}u", ng=str(unit.fingers))

    # gate bar
    first = x + 0.34
    last = x + 0.34 + (unit.fingers - 1) * unit.pitch + unit.length
    if last - first < CONTACT + 0.14:
        middle = (first + last) / 2
        first, last = middle - 0.15, middle + 0.15
    cv.rect("poly", first, y - 0.56, last, y - 0.18)
    count = max(1, int((last - first - 0.14 - CONTACT) / (CONTACT + CONTACT_SPACE)) + 1)
    start = (first + last) / 2 - (count - 1) * (CONTACT + CONTACT_SPACE) / 2 - CONTACT / 2
    for index in range(count):
        left = start + index * (CONTACT + CONTACT_SPACE)
        cv.rect("cont", left, y - 0.45, left + CONTACT, y - 0.29)
    bar = (min(first, start - 0.05), max(last, start + (count - 1) * (CONTACT + CONTACT_SPACE) + CONTACT + 0.05))
    cv.wire("m1", unit.gate, bar[0], y - 0.50, bar[1], y - 0.24)

    strips = []
    for index in range(unit.fingers + 1):
        net = unit.source if index % 2 == 0 else unit.drain
        strips.append((x + 0.07 + index * unit.pitch, net))
    return strips, bar


def row_height(units, above, below):
    """Heights above and below the active bottom of a row."""
    tallest = max(unit.finger for unit in units)
    return (tallest + 0.5 + sum(width + TRACK_SPACE for _, width in above) - TRACK_SPACE,
            0.9 + sum(width + TRACK_SPACE for _, width in below) - TRACK_SPACE)


def mos_row(cv, x, y, units, above, below, reach, gap=0.6, stubs=3.0):
    """A row of transistors and upright resistors with M2 tracks above (drains, sources,
    top heads) and below (gates, bottom heads).

    above and below are lists of (net, width), and the lowest track below must be VSS,
    which gets the row's substrate tie. Each track runs from its first terminal to
    reach(net), or to its last terminal where reach gives None. Returns the tracks by
    net."""
    tallest = max(unit.finger for unit in units)
    tracks = {}
    level = y + tallest + 0.5
    for net, width in above:
        tracks.setdefault(net, []).append((level, level + width))
        level += width + TRACK_SPACE
    level = y - 0.9
    for net, width in below:
        tracks.setdefault(net, []).append((level - width, level))
        level -= width + TRACK_SPACE

    def track_below(net):
        if net not in tracks:
            raise RuntimeError(f"no track below the row for {net}")
        return min(tracks[net])[0]

    # resistors, devices and gate stubs
    cursor = x
    terminals = []
    starts, ends = {}, {}

    def extend(net, left, right):
        starts[net] = min(starts.get(net, left), left)
        ends[net] = max(ends.get(net, right), right)

    for unit in units:
        if isinstance(unit, Tap):
            low = tracks["VSS"][-1][0]
            cv.pcell("ptap1", cursor, y, w=f"{unit.width:.3f}u", l=f"{tallest:.3f}u")
            cv.wire("m1", "VSS", cursor + 0.1, low + 0.1, cursor + unit.width - 0.1, y + tallest - 0.1)
            cursor += unit.width + gap
            continue
        if isinstance(unit, Resistor):
            cv.pcell("rhigh", cursor + 0.2, y, w=f"{unit.body:.3f}u", l=f"{unit.length:.3f}u", b="0")
            centre = cursor + 0.2 + unit.body / 2
            terminals.append((centre - 0.15, unit.top, 0.3, y + unit.length + 0.15))
            cv.wire("m1", unit.bottom, centre - 0.15, track_below(unit.bottom), centre + 0.15, y - 0.15)
            extend(unit.bottom, centre - 0.15, centre + 0.15)
            cursor += unit.width + gap
            continue
        strips, bar = mos_unit(cv, unit, cursor, y)
        terminals += [(start, net, 0.16, y + 0.1) for start, net in strips]
        span = bar[1] - bar[0] - STRIP_PAD
        steps = max(1, int(span / stubs))
        points = [bar[0] + span * index / steps for index in range(steps + 1)]
        if span < STRIP_PAD + 0.2:
            points = [bar[0] + span / 2]
        cursor += unit.width + gap
        low = track_below(unit.gate)
        for start in points:
            cv.wire("m1", unit.gate, start, low, start + STRIP_PAD, y - 0.24)
        extend(unit.gate, *bar)
    end = cursor - gap

    # drain, source and head strips up to their track
    for start, net, width, bottom in terminals:
        if net not in tracks:
            raise RuntimeError(f"no track above the row for {net}")
        low, high = max(tracks[net])
        pad = max(width, STRIP_PAD)
        centre = start + width / 2
        cv.wire("m1", net, centre - width / 2, bottom, centre + width / 2, high)
        cv.wire("m1", net, centre - pad / 2, low, centre + pad / 2, high)
        extend(net, centre - pad / 2, centre + pad / 2)

    # tracks
    for net, spans in tracks.items():
        far = reach(net)
        if far is None:
            far = ends[net]
        for low, high in spans:
            cv.wire("m2", net, x if net == "VSS" else starts.get(net, x), low, far, high)

    # substrate tie under the lowest track
    low, high = tracks["VSS"][-1]
    cv.pcell("ptap1", x, low, w=f"{end - x:.3f}u", l=f"{high - low:.3f}u")
    cv.wire("m1", "VSS", x + 0.1, low + 0.1, end - 0.1, high - 0.1)
    return tracks


# ------------------------------------------------------------------------------
#  Passives and stacks
# ------------------------------------------------------------------------------

def stack(cv, net, low, high, x1, y1, x2, y2):
    """Pads of one net on every metal from low to high over one box; vias follow."""
    for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
        grow = max(0.0, (MIN_WIDTH[metal] - min(abs(x2 - x1), abs(y2 - y1))) / 2)
        cv.wire(metal, net, min(x1, x2) - grow, min(y1, y2) - grow, max(x1, x2) + grow, max(y1, y2) + grow)


def resistor(cv, x, y, length, first, second, width=0.5):
    """Horizontal rppd, body from x to x + length and from y to y + width; M1 heads at both ends."""
    cv.pcell("rppd", x + length, y, rotation=1, w=f"{width:.3f}u", l=f"{length:.3f}u", b="0")
    top = y + width - 0.02
    cv.wire("m1", first, x - 0.43, y + 0.02, x - 0.13, top)
    cv.wire("m1", second, x + length + 0.13, y + 0.02, x + length + 0.43, top)
    return (x - 0.43, y + 0.02, x - 0.13, top), (x + length + 0.13, y + 0.02, x + length + 0.43, top)


def mim(cv, x, y, side, top, bottom):
    """cmim of side um at (x, y); returns the bottom plate and the top plate boxes."""
    cell = cv.pcell("cmim", x, y, w=f"{side:.3f}u", l=f"{side:.3f}u")
    plate = cell.dbbox_per_layer(cv.index["tm1"])
    cv.wire("m5", bottom, x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)
    cv.wire("tm1", top, x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)
    return (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6), (x + plate.left, y + plate.bottom, x + plate.right, y + plate.top)


def lane(cv, net, x, y1, y2, width=0.5):
    """Vertical M3 joining every track of net that it crosses."""
    cv.wire("m3", net, x, min(y1, y2), x + width, max(y1, y2))


# ------------------------------------------------------------------------------
#  Block sizes: width and length (um) as in cells/, and the fingers drawn
# ------------------------------------------------------------------------------
# Tail, switch and tail cascode fingers are drawn at the sizes of the reference
# unit and its switch and cascode replicas, because the kit's narrow-width effect
# makes a wider finger carry more current per um than the reference. The other
# devices keep wide fingers, because Magic extracts every finger as a device of
# its own and only the fingers on NB, ENT, BE0 to BE2 and VBC are merged.

CORE_PAIR           = (32.0, 0.13, 4)      # troq_lc_core XM1, XM2
CORE_CASCODES       = ((64.0, 0.13), (12.0, 0.13), (24.0, 0.13), (48.0, 0.13))   # XMK, XMK0, XMK1, XMK2
CORE_TAIL           = (128.0, 1.0)         # troq_lc_core XMT
CORE_SEGMENTS       = ((24.0, 1.0), (48.0, 1.0), (96.0, 1.0))     # XMT0, XMT1, XMT2
CORE_SWITCH         = (32.0, 0.13)         # troq_lc_core XMS
CORE_BAND_SWITCH    = ((6.0, 0.13), (12.0, 0.13), (24.0, 0.13))   # XMS0, XMS1, XMS2
CORE_CAP            = 24.2                 # troq_lc_core XCFP, XCFN side
COUPLER_PAIR        = (30.0, 0.13, 2)      # troq_coupler XMCP, XMCN
COUPLER_TAIL        = (192.0, 1.0)         # troq_coupler XMT
COUPLER_SEGMENTS    = ((8.0, 1.0), (16.0, 1.0), (32.0, 1.0))      # XMT0, XMT1, XMT2
COUPLER_SWITCH      = (48.0, 0.13)         # troq_coupler XMS
COUPLER_BAND_SWITCH = ((2.0, 0.13), (4.0, 0.13), (8.0, 0.13))     # XMS0, XMS1, XMS2
COUPLER_CASCODE     = (64.0, 0.13, 2)      # troq_coupler XKP, XKN
COUPLER_SERIES      = 3.6                  # troq_coupler XRSP, XRSN length
COUPLER_SERIES_W    = 2.0                  # troq_coupler XRSP, XRSN width
COUPLER_BIAS        = 40.0                 # troq_coupler XRBP, XRBN length
COUPLER_CAP         = 10.0                 # troq_coupler XCAP, XCAN side
VARACTOR            = (72.0, 0.50, 4)      # troq_varactor XM1
BANK_CAPS           = (11.3, 14.8, 20.3)   # troq_bank XC0P ... XC2N sides
BANK_SWITCHES       = ((24.0, 0.13), (48.0, 0.13), (96.0, 0.13))  # troq_bank XS0, XS1, XS2
BANK_PARK           = (0.5, 37.0)          # troq_bank XR0P ... XR2N, rhigh width and length
TAIL_FINGER         = 8.0                  # troq_bias XMR, the reference unit
SWITCH_FINGER       = 2.0                  # troq_bias XMRS, the unit's switch replica
CASCODE_FINGER      = 2.0                  # troq_bias XMC, the unit's cascode replica
BANK_FINGER         = 48.0                 # widest bank switch finger, the height of the bank row
SPREAD              = 8                    # a band segment of this many units also fills the base rows

# M2 tracks and M3 lanes of the tail currents (others 0.5 um)
TAIL_WIDTH = {"td": 1.4, "ts": 1.4, "cs": 1.4, "cts": 1.4, "tail": 1.4, "d2": 0.8, "s2": 0.8}


class Row:
    """Units of one row with their tracks above and below and the gap between units.
    A row is right-aligned, or a centred row shares its centre line with the other
    centred rows. A spilling row may run out of the devices column to the left,
    below the tank columns' capacitors and ports."""

    def __init__(self, name, units, above, below, gap=0.6, centred=False, spill=False):
        self.name, self.units, self.above, self.below = name, units, above, below
        self.gap, self.centred, self.spill = gap, centred, spill


def device(size, drain, gate, source):
    """One transistor of total width and length size[:2] in size[2] fingers."""
    width, length, count = size
    return Unit(width / count, length, count, drain, gate, source)


def halves(size, drain, gate, source):
    """A transistor as two equal units for interleaving, each with its drain strips
    shared between fingers (an even finger count puts the drains inside)."""
    width, length, count = size
    return [Unit(width / count, length, count // 2, drain, gate, source) for _ in range(2)]


def fingers_of(width, finger):
    """Number of fingers of one width that make up a device; it must come out whole."""
    count = int(round(width / finger))
    if count < 1 or abs(count * finger - width) > 1e-6:
        raise RuntimeError(f"{width}u is not a whole number of {finger}u fingers")
    return count


def tracks_of(nets):
    return [(net, TAIL_WIDTH.get(net, 0.5)) for net in nets]


# ------------------------------------------------------------------------------
#  Rows of one half
# ------------------------------------------------------------------------------

def tail_rows():
    """Groups of the lower, band and upper tail rows as (key, units, length, drain, source).

    The bases are split between the lower and upper rows and the band segments go
    into the band row between them, so every group of both tails is centred on the
    middle of the band row. A segment of SPREAD units or more puts a quarter of
    them in each base row, which evens out the three rows."""
    bases = [("core", CORE_TAIL, "td", "ts"), ("coupler", COUPLER_TAIL, "cs", "cts")]
    segments = [(f"core{bit}", size, f"d{bit}", f"s{bit}") for bit, size in enumerate(CORE_SEGMENTS)]
    segments += [(f"coupler{bit}", size, "cs", f"cs{bit}") for bit, size in enumerate(COUPLER_SEGMENTS)]
    lower, band, upper = [], [], []
    for key, (width, length), drain, source in bases:
        units = fingers_of(width, TAIL_FINGER)
        lower.append((key, units // 2, length, drain, source))
        upper.append((key, units - units // 2, length, drain, source))
    for key, (width, length), drain, source in segments:
        units = fingers_of(width, TAIL_FINGER)
        side = units // 4 if units >= SPREAD else 0
        if side:
            lower.append((key, side, length, drain, source))
            upper.append((key, side, length, drain, source))
        band.append((key, units - 2 * side, length, drain, source))
    return lower, band, upper


def palindrome(groups, gate):
    """Tail units of several groups in one row, each group mirrored about the centre.

    groups holds (key, units, length, drain, source). Each half of a group is drawn
    as two-finger devices (drains inside) and at most one single finger, spread
    evenly along the half. A group with an odd count puts one finger in the middle.
    When several do, those fingers sit side by side, paired outward from the centre
    with the smallest groups innermost, and only they are off the centre line."""
    shape = {key: (length, drain, source) for key, _, length, drain, source in groups}

    def unit(key, fingers):
        length, drain, source = shape[key]
        return Unit(TAIL_FINGER, length, fingers, drain, gate, source)

    # one half, groups spread evenly
    chunks = {key: [2] * (units // 4) + [1] * (units // 2 % 2) for key, units, *_ in groups}
    total = sum(len(sizes) for sizes in chunks.values())
    placed = dict.fromkeys(chunks, 0)
    left = []
    for index in range(total):
        key = max((key for key in chunks if placed[key] < len(chunks[key])),
                  key=lambda key: (len(chunks[key]) * (index + 1) / total - placed[key], len(chunks[key])))
        left.append((key, chunks[key][placed[key]]))
        placed[key] += 1

    # odd fingers in the middle
    odd = sorted((units, order, key) for order, (key, units, *_) in enumerate(groups) if units % 2)
    centre = [odd.pop(0)[2]] if len(odd) % 2 else []
    for first, second in zip(odd[::2], odd[1::2]):
        centre = [first[2]] + centre + [second[2]]

    return ([unit(key, fingers) for key, fingers in left] + [unit(key, 1) for key in centre]
            + [unit(key, fingers) for key, fingers in reversed(left)])


def switch(size, drain, gate):
    width, length = size
    return Unit(SWITCH_FINGER, length, fingers_of(width, SWITCH_FINGER), drain, gate, "VSS")


def bank_switch(size, drain, gate, source):
    """A bank switch in the fewest equal fingers that the bank row takes."""
    width, length = size
    count = max(1, int(-(-width // BANK_FINGER)))
    return Unit(width / count, length, count, drain, gate, source)


def plan_rows(crossed):
    """Rows of one half from the bottom up."""
    rows = []

    # Both tails' switches share one row, the core's next to the lanes. That saves
    # about the height that the 8 um tail fingers add, so the bank gate lanes, whose
    # wiring slows the band bits, keep their length.
    units, nets = [], []
    for drain, prefix, bands, enable in (("cts", "cs", COUPLER_BAND_SWITCH, COUPLER_SWITCH),
                                         ("ts", "s", CORE_BAND_SWITCH, CORE_SWITCH)):
        units += [switch(size, f"{prefix}{bit}", f"BE{bit}") for bit, size in enumerate(bands)]
        units.append(switch(enable, drain, "ENT"))
        nets = [drain] + [f"{prefix}{bit}" for bit in range(3)] + nets
    below = [("ENT", 0.5)] + [(f"BE{bit}", 0.5) for bit in range(3)] + [("VSS", 0.8)]
    rows.append(Row("tail switches", units, tracks_of(nets) + [("VSS", 2.0)], below, spill=True))

    # tails, drains above sources
    for name, groups in zip(("lower tails", "band tails", "upper tails"), tail_rows()):
        nets = list(dict.fromkeys([drain for *_, drain, _ in groups] + [source for *_, source in groups]))
        rows.append(Row(name, palindrome(groups, "NB"), tracks_of(nets), [("NB", 0.6), ("VSS", 0.8)],
                        gap=0.3, centred=True, spill=True))

    # core tail cascodes, the base slice next to the lanes
    slices = [Unit(CASCODE_FINGER, length, fingers_of(width, CASCODE_FINGER), "tail", "VBC", source)
              for (width, length), source in zip(CORE_CASCODES, ("td", "d0", "d1", "d2"))]
    rows.append(Row("tail cascodes", slices[::-1], tracks_of(["tail", "td", "d0", "d1", "d2"]),
                    [("VBC", 0.5), ("VSS", 0.8)], gap=0.3, spill=True))

    # coupling pair ABBA
    pair_u = halves(COUPLER_PAIR, "cu", "gu", "cs")
    pair_l = halves(COUPLER_PAIR, "cl", "gl", "cs")
    rows.append(Row("coupling pair", [pair_u[0], pair_l[0], pair_l[1], pair_u[1]], [("cu", 0.8), ("cl", 0.8), ("cs", 1.4)],
                    [("gu", 0.5), ("gl", 0.5), ("VSS", 0.8)]))

    # tank row: core pair ABBA between the cascodes
    pair_p = halves(CORE_PAIR, "P", "N", "tail")
    pair_n = halves(CORE_PAIR, "N", "P", "tail")
    source_p, source_n = ("cl", "cu") if crossed else ("cu", "cl")
    cascode_p = halves(COUPLER_CASCODE, "P", "VDD", source_p)
    cascode_n = halves(COUPLER_CASCODE, "N", "VDD", source_n)
    half = len(cascode_p) // 2
    left = [unit for pair in zip(cascode_p[:half], cascode_n[:half]) for unit in pair]
    rows.append(Row("tank", [Tap()] + left + [pair_p[0], pair_n[0], pair_n[1], pair_p[1]] + left[::-1],
                    [("P", 1.2), ("VDD", 0.5), ("N", 1.2), (source_p, 0.8), (source_n, 0.8), ("tail", 1.4)],
                    [("N", 0.5), ("VDD", 0.6), ("P", 0.5), ("VSS", 0.8)]))

    # varactors
    for node in ("N", "P"):
        rows.append(Row(f"varactor {node}", [device(VARACTOR, "VTUNE", node, "VTUNE")], [("VTUNE", 0.8)],
                        [(node, 0.5), ("VSS", 0.8)]))

    # bank: park resistors beside the switches, bottom plates above, VPK below
    bottoms = [f"b{bit}{side}" for bit in range(3) for side in "pn"]
    parks = [Resistor(BANK_PARK, net, "VPK") for net in bottoms]
    switches = [bank_switch(BANK_SWITCHES[bit], f"b{bit}p", f"B{bit}", f"b{bit}n") for bit in range(3)]
    rows.append(Row("bank", [Tap()] + parks + switches, [(net, 0.5) for net in bottoms],
                    [(f"B{bit}", 0.5) for bit in range(3)] + [("VPK", 0.6), ("VSS", 0.8)]))
    return rows


def row_width(row):
    return sum(unit.width for unit in row.units) + row.gap * (len(row.units) - 1)


# ------------------------------------------------------------------------------
#  Floorplan of one half (local x from the outer edge toward the axis)
# ------------------------------------------------------------------------------

COLUMN     = CORE_CAP + 2.2    # width of each tank column (MIMs under the TopMetal2 bus)
COLUMN_GAP = 5.0               # TopMetal2 spacing of wide parallel buses
BUS_TM2    = 3.0               # width of the TopMetal2 tank bus over a column
ROW_GAP    = 0.8
LANE_SPACE = 0.4
LINE_PITCH = 1.1
GLOBALS    = ["VSS", "VDD", "NB", "ENT", "VBC", "VPK", "VTUNE", "B2", "B1", "B0", "BE2", "BE1", "BE0"]
WIDE       = {"VSS": 6.0, "VDD": 1.0}   # VSS returns every tail current, about 7 mA at band 7

# Lanes from the axis outward: the other tank's inputs first, the own tank last with
# VSS between its two nodes. The coupler's inner nodes sit by the inputs, away from
# the own tank: the crossing swaps them between the halves, so a tank lane beside
# one of them would couple unequally to I and Q.
LANES      = ["U", "L", "VDD", "cu", "cl", "gu", "gl", "su", "sl", "NB", "ENT", "VBC", "VPK", "VTUNE",
              "B2", "B1", "B0", "BE2", "BE1", "BE0", "b0p", "b0n", "b1p", "b1n", "b2p", "b2n", "cs0", "cs1",
              "cs2", "s0", "s1", "s2", "cts", "ts", "d0", "d1", "d2", "tail", "cs", "td", "N", "VSS", "P"]
LANE_WIDTH = {"P": 1.4, "N": 1.4, "VSS": 3.0, "VDD": 0.8, "cu": 0.8, "cl": 0.8, **TAIL_WIDTH}

# The bank gate lines are driven through resistors in the bias block, so their
# wiring sets how fast a band code settles, and B1 falls as B2 rises. Their lanes
# keep 1.6 um from their neighbours (extra space on the axis side of the lanes
# named), which took B2 from 154 to 86 fF.
LANE_GAP   = {"B2": 1.2, "B1": 1.2, "B0": 1.2, "BE2": 1.2}

DEVICES     = max([row_width(row) + 1.0 for row in plan_rows(False) if not row.spill]
                  + [COUPLER_BIAS / 2 + COUPLER_CAP + 6.0, COUPLER_BIAS / 2 + 2 * COUPLER_SERIES + 9.0])
TIP_COLUMN  = (0.0, COLUMN)
TIN_COLUMN  = (COLUMN + COLUMN_GAP, 2 * COLUMN + COLUMN_GAP)
DEVICES_X   = TIN_COLUMN[1] + 2.0
LANES_X     = DEVICES_X + DEVICES
CENTRE_X    = LANES_X - 1.0 - max(row_width(row) for row in plan_rows(False) if row.centred) / 2   # tail rows
HALF_WIDTH  = LANES_X + sum(LANE_WIDTH.get(net, 0.5) + LANE_SPACE + LANE_GAP.get(net, 0.0) for net in LANES) + 0.6
LANE_X      = {}
_x = HALF_WIDTH - 0.6
for _net in LANES:
    _x -= LANE_WIDTH.get(_net, 0.5) + LANE_SPACE + LANE_GAP.get(_net, 0.0)
    LANE_X[_net] = _x


def lane_end(net):
    """Right end of the tracks of net: the far edge of its lane, or None for a net
    that stays within its row."""
    if net not in LANE_X:
        return None
    return LANE_X[net] + LANE_WIDTH.get(net, 0.5)


BUS_Y = {}
_level = 1.0
for _net in GLOBALS:
    BUS_Y[_net] = (_level, _level + WIDE.get(_net, 0.8))
    _level += WIDE.get(_net, 0.8) + 0.6
ROWS_Y = _level + 1.0

# coupler passives: four resistor levels under seven tracks, two MIMs over them
RESISTOR_PITCH = 1.4
PASSIVE_NETS   = ["U", "L", "su", "sl", "gu", "gl", "VBC"]
PASSIVE_HEIGHT = 2 * COUPLER_CAP + 4.4
FOLDED         = COUPLER_BIAS / 2      # the bias resistors are drawn as two halves in series


def stack_rows():
    """Heights of the rows and of the passives with the tank lines above them."""
    rows = plan_rows(False)
    cursor, ys = ROWS_Y, []
    passives, lines = None, None
    for row in rows:
        if row.name == "tank":
            passives = cursor
            lines = [cursor + PASSIVE_HEIGHT + 0.6 + LINE_PITCH * step for step in range(4)]
            cursor = lines[-1] + 1.5
        high, low = row_height(row.units, row.above, row.below)
        ys.append(cursor + low)
        cursor = ys[-1] + high + ROW_GAP
    return ys, passives, lines, cursor


ROW_Y, PASSIVES_Y, LINE_Y, ROWS_TOP = stack_rows()

# The fixed capacitors sit right under the bank, whose M4 wires must pass above
# the tank lines, and the ports beside them. The TopMetal2 buses then span the
# capacitors only, which saved 8 to 9 fF a node against capacitors at the bottom.
BANK_Y  = LINE_Y[-1] + 1.5
CAPS_Y  = BANK_Y - CORE_CAP - 2.0
PORT_Y  = CAPS_Y - 2.5          # the N port's TopMetal2, under the P column

# heights free in the TIN column below its port, and the left end that a spilling
# row keeps clear of the TopMetal2 bus
SPILL_Y = (ROWS_Y, PORT_Y - 3.0)
SPILL_X = TIN_COLUMN[0] + (COLUMN + BUS_TM2) / 2 + 2.0

# local nets that meet a tank line, and the heights of the line stack
TANK_LANES = ("P", "N", "U", "L")
STACK_Y    = (LINE_Y[0] - 0.3, LINE_Y[-1] + 0.8)


def draw_passives(cv, y0, note):
    """Bias and series resistors of the coupler under their tracks, the coupling MIMs
    over them."""
    x0 = DEVICES_X + 0.5
    levels = [y0 + 0.5 + RESISTOR_PITCH * level for level in range(4)]
    heads = []

    # bias resistors, each as two halves joined at the right
    for pair, (gate, middle) in enumerate((("gu", "mu"), ("gl", "ml"))):
        low, high = 2 * pair, 2 * pair + 1
        resistor(cv, x0 + low, levels[low], FOLDED, gate, middle)
        resistor(cv, x0 + high, levels[high], FOLDED, "VBC", middle)
        heads += [(x0 + low - 0.43, levels[low] + 0.48, gate), (x0 + high - 0.43, levels[high] + 0.48, "VBC")]
        joint = x0 + low + FOLDED + 0.13
        cv.wire("m1", middle, joint, levels[low] + 0.02, joint + 0.3, levels[high] + 0.48)
        cv.wire("m1", middle, joint, levels[high] + 0.02, joint + 1.3, levels[high] + 0.48)

    # series resistors beside them
    for level, (middle, port) in enumerate((("su", "U"), ("sl", "L"))):
        start = x0 + FOLDED + 5.0 + level * (COUPLER_SERIES + 1.2)
        resistor(cv, start, levels[level], COUPLER_SERIES, middle, port, COUPLER_SERIES_W)
        top = levels[level] + COUPLER_SERIES_W - 0.02
        heads += [(start - 0.43, top, middle), (start + COUPLER_SERIES + 0.13, top, port)]

    # tracks
    track_y = levels[-1] + 0.5 + 0.6
    tracks = {}
    for net in PASSIVE_NETS:
        tracks[net] = (track_y, track_y + 0.5)
        note(net, *tracks[net])
        track_y += 0.9
    for x, y, net in heads:
        cv.wire("m1", net, x, y - 0.2, x + 0.3, tracks[net][1])
    for net in PASSIVE_NETS:
        start = min(x for x, _, name in heads if name == net)
        cv.wire("m2", net, start, tracks[net][0], lane_end(net), tracks[net][1])

    # Coupling MIMs, each plate joined to its own track: through a via stack where
    # the track runs under the plate, else on M3 (top) or on M4 out to the lane
    # (bottom). An M4 wire from the upper MIM ran under the lowest tank line of its
    # half and coupled up to 0.45 fF to it, unequally in I and Q.
    cap_x = x0 + FOLDED + 1.0
    for index, (top, bottom) in enumerate((("sl", "gl"), ("su", "gu"))):
        y = y0 + 0.6 + index * (COUPLER_CAP + 2.4)
        plate, _ = mim(cv, cap_x, y, COUPLER_CAP, top, bottom)
        low, high = tracks[bottom]
        if plate[1] < low and high < plate[3]:
            stack(cv, bottom, "m2", "m5", plate[0] + 0.5, low, plate[0] + 2.5, high)
        else:
            cv.wire("m4", bottom, plate[0] + 0.5, y, lane_end(bottom), y + 1.0)
            note(bottom, y, y + 1.0)
        land = (plate[2] + 0.8, y + 2.2, plate[2] + 2.8, y + 4.4)
        cv.wire("tm1", top, cap_x + 2.0, y + 2.2, land[2], land[3])
        stack(cv, top, "m3", "m5", *land)
        drop = land[0] + 0.2 + 1.1 * index
        cv.wire("m3", top, drop, min(land[1], tracks[top][0]), drop + 0.5, max(land[3], tracks[top][1]))


def draw_half(cv, crossed):
    """One core with its coupler, varactors and bank, in local coordinates.

    crossed swaps the coupling nodes between the pair drains and the cascode sources
    (the I coupler), which restores the sign of the crossed tank lines. Returns the
    top edge."""
    spans = {}

    def note(net, low, high):
        span = spans.setdefault(net, [low, high])
        span[0], span[1] = min(span[0], low), max(span[1], high)

    # ---- transistor rows and the coupler passives --------------------------
    draw_passives(cv, PASSIVES_Y, note)
    for row, y in zip(plan_rows(crossed), ROW_Y):
        start = DEVICES_X + DEVICES - 1.0 - row_width(row)
        if row.centred:
            start = round(CENTRE_X - row_width(row) / 2, 2)
        rise, drop = row_height(row.units, row.above, row.below)
        inside = start >= DEVICES_X or (row.spill and start > SPILL_X and SPILL_Y[0] <= y - drop and y + rise < SPILL_Y[1])
        if not inside:
            raise RuntimeError(f"row {row.name} runs out of the devices column beside a tank capacitor")
        tracks = mos_row(cv, start, y, row.units, row.above, row.below, lane_end, gap=row.gap)
        for net, items in tracks.items():
            for low, high in items:
                note(net, low, high)

    # ---- tank columns: fixed capacitors and the bank MIMs --------------------
    level = CAPS_Y
    for node, column in (("P", TIP_COLUMN), ("N", TIN_COLUMN)):
        x0 = column[0] + (COLUMN - CORE_CAP) / 2
        plate, _ = mim(cv, x0, level + 0.6, CORE_CAP, node, "VSS")
        cv.wire("m4", "VSS", plate[0] + 1.0, level + 1.0, plate[0] + 3.0, level + CORE_CAP)
        cv.wire("m3", "VSS", plate[0] + 1.0, BUS_Y["VSS"][0], plate[0] + 3.0, level + CORE_CAP)
    # the bank's M4 wires cross the rows above the passives and the tank lines
    level = BANK_Y
    gaps = []
    for bit in (2, 1, 0):
        gaps.append(level)
        level += 4.0
        side = BANK_CAPS[bit]
        size = side + 1.2
        for node, column, suffix in (("P", TIP_COLUMN, "p"), ("N", TIN_COLUMN, "n")):
            mim(cv, column[0] + (COLUMN - side) / 2, level + 0.6, side, node, f"b{bit}{suffix}")
        # bottom plates out to their lanes, each first under its own plate
        x_p = TIP_COLUMN[0] + (COLUMN - side) / 2
        x_n = TIN_COLUMN[0] + (COLUMN - side) / 2
        cv.wire("m4", f"b{bit}p", x_p, level + size - 1.2, lane_end(f"b{bit}p"), level + size - 0.2)
        cv.wire("m4", f"b{bit}n", x_n, level + 0.2, lane_end(f"b{bit}n"), level + 1.2)
        note(f"b{bit}p", level + size - 1.2, level + size - 0.2)
        note(f"b{bit}n", level + 0.2, level + 1.2)
        level += size
    caps_top = level

    # tank stacks in the column gaps, joined to the tank lanes beside the rows
    bus = {node: (column[0] + (COLUMN - BUS_TM2) / 2, column[0] + (COLUMN + BUS_TM2) / 2)
           for node, column in (("P", TIP_COLUMN), ("N", TIN_COLUMN))}
    for gap_y, node in ((gaps[0], "P"), (gaps[1], "N")):
        stack(cv, node, "m4", "tm2", bus[node][0], gap_y + 1.0, bus[node][1], gap_y + 3.0)
        cv.wire("m4", node, bus[node][0], gap_y + 1.0, lane_end(node), gap_y + 3.0)
        note(node, gap_y + 1.0, gap_y + 3.0)

    # TopMetal2 buses over the columns, the N port reached under the P column
    top = max(caps_top, ROWS_TOP) + 1.0
    cv.wire("tm2", "P", 0.0, CAPS_Y + 4.0, bus["P"][1], CAPS_Y + 8.0)
    cv.wire("tm2", "P", bus["P"][0], CAPS_Y + 2.0, bus["P"][1], caps_top)
    cv.wire("tm2", "N", bus["N"][0], PORT_Y - 2.0, bus["N"][1], caps_top)
    cv.wire("tm2", "N", 0.0, PORT_Y - 2.0, bus["N"][1], PORT_Y + 2.0)

    # ---- lanes ---------------------------------------------------------------
    # Each tank lane crosses the whole line stack at the input lanes' width, so an
    # I lane and its Q partner have equal lengths and crossings, whatever the
    # levels of their own lines.
    for net in LANES:
        low, high = spans.get(net, [None, None])
        if net in GLOBALS:
            low = BUS_Y[net][0]
        if net in TANK_LANES:
            low = STACK_Y[0] if low is None else min(low, STACK_Y[0])
            high = STACK_Y[1] if high is None else max(high, STACK_Y[1])
        if low is None:
            raise RuntimeError(f"lane {net} joins nothing")
        width = LANE_WIDTH.get(net, 0.5)
        if net not in TANK_LANES:
            lane(cv, net, LANE_X[net], low, high, width)
            continue
        for part_low, part_high, part_width in ((low, STACK_Y[0], width), (*STACK_Y, 0.5), (STACK_Y[1], high, width)):
            if min(high, part_high) > max(low, part_low):
                lane(cv, net, LANE_X[net] + width - part_width, max(low, part_low), min(high, part_high), part_width)
    return top


# ------------------------------------------------------------------------------
#  Whole core
# ------------------------------------------------------------------------------

# Tank lines: each tank's P and N reach the other coupler's L and U inputs. Over
# its own half every P line runs on the lowest level of the stack and every N line
# two levels up, so the I and Q lines pass the same wiring. At the axis each I line
# steps up one level and its Q partner steps down over it on M5, so each line is
# the mirror image of its partner but for the metal of that step. Extracted, this
# left the I and Q nodes within 0.1 fF.
LINE_LEVEL = {"P": 0, "N": 2}
ON_M5      = ("TQP", "TQN")
HALVES = {
    "I": dict(flip=False, names={"P": "TIP", "N": "TIN", "U": "TQN", "L": "TQP"}, crossed=True),
    "Q": dict(flip=True, names={"P": "TQP", "N": "TQN", "U": "TIN", "L": "TIP"}, crossed=False),
}


def lane_edges(half, net):
    """Global x of a lane's two edges."""
    local = LANE_X[net]
    width = LANE_WIDTH.get(net, 0.5)
    if half == "I":
        return -HALF_WIDTH + local, -HALF_WIDTH + local + width
    return HALF_WIDTH - local - width, HALF_WIDTH - local


def tank_line(cv, net, left, right, left_y, right_y, metal):
    """A tank line on M4 from x = left at left_y to x = right at right_y, stepping at
    the axis in a 0.3 um column. With metal M5 the step and the wire just either
    side of it are on M5, so it can cross a partner that steps the other way on M4."""
    step = (min(left_y, right_y), max(left_y, right_y) + 0.5)
    if metal == "m4":
        cv.wire("m4", net, left, left_y, 0.15, left_y + 0.5)
        cv.wire("m4", net, -0.15, step[0], 0.15, step[1])
        cv.wire("m4", net, -0.15, right_y, right, right_y + 0.5)
        return
    cv.wire("m4", net, left, left_y, -0.4, left_y + 0.5)
    cv.wire("m5", net, -0.75, left_y, 0.15, left_y + 0.5)
    cv.wire("m5", net, -0.15, step[0], 0.15, step[1])
    cv.wire("m5", net, -0.15, right_y, 0.75, right_y + 0.5)
    cv.wire("m4", net, 0.4, right_y, right, right_y + 0.5)


def draw_core(layout):
    cell = layout.create_cell("troq_qvco")
    cv = Canvas(layout, cell)

    # halves
    top = 0.0
    for name, half in HALVES.items():
        cv.flip, cv.shift = half["flip"], (HALF_WIDTH if half["flip"] else -HALF_WIDTH)
        cv.names, cv.prefix = half["names"], name + "_"
        top = draw_half(cv, half["crossed"])
    cv.flip, cv.shift, cv.names, cv.prefix = False, 0.0, {}, ""

    # tank lines across the axis, each from a tank lane to the other coupler's input
    def target(half, net):
        return next(node for node in ("U", "L") if HALVES[half]["names"][node] == net)

    for node in ("P", "N"):
        low, high = LINE_Y[LINE_LEVEL[node]], LINE_Y[LINE_LEVEL[node] + 1]
        inphase, quadrature = HALVES["I"]["names"][node], HALVES["Q"]["names"][node]
        tank_line(cv, inphase, min(lane_edges("I", node)), max(lane_edges("Q", target("Q", inphase))), low, high,
                  "m5" if inphase in ON_M5 else "m4")
        tank_line(cv, quadrature, min(lane_edges("I", target("I", quadrature))), max(lane_edges("Q", node)),
                  high, low, "m5" if quadrature in ON_M5 else "m4")

    # Control buses along the bottom edge, each with its pin. Only VSS reaches the
    # tank columns, so the others stop at their pin and at their lane in the Q half,
    # which keeps the bank gate lines near their gate load.
    x = -HALF_WIDTH + DEVICES_X + 2.0
    for net in GLOBALS:
        low, high = BUS_Y[net]
        width = WIDE.get(net, 0.5)
        if net == "VSS":
            cv.wire("m4", net, -HALF_WIDTH, low, HALF_WIDTH, high)
        else:
            cv.wire("m4", net, x, low, lane_edges("Q", net)[1], high)
        cv.wire("m3", net, x, 0.0, x + width, high)
        cv.label("m3", net, x + width / 2, 0.25)
        x += width + 0.4

    # tank ports at the outer edges
    for name, half in HALVES.items():
        side = -1 if name == "I" else 1
        cv.label("tm2", half["names"]["P"], side * (HALF_WIDTH - 1.0), CAPS_Y + 6.0)
        cv.label("tm2", half["names"]["N"], side * (HALF_WIDTH - 1.0), PORT_Y)

    cv.check_shorts()
    cv.make_vias()
    check_latchup(layout, cell)
    return cell


# LU.b of the SG13G2 layout rules (section 7.2, latch-up): every part of N+ Activ
# outside NWell lies within 20 um of a substrate tie. The kit's KLayout deck flags
# only an N+ Activ shape that lies wholly beyond that reach, so a tall finger whose
# far end is out of reach passes there. This check measures every part, against the
# ties (P+ Activ outside NWell) grown by a 64-sided polygon inside the 20 um circle,
# and stops the drawing if any part is left.
LU_REACH = 20.0


def check_latchup(layout, cell):
    def region(name):
        return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))

    activ, psd, nwell = region("activ"), region("psd"), region("nwell")
    ties = (activ & psd) - nwell
    n_activ = (activ - psd) - nwell
    radius = nm(LU_REACH)
    circle = pya.Polygon([pya.Point(int(radius * math.cos(2 * math.pi * k / 64)), int(radius * math.sin(2 * math.pi * k / 64)))
                          for k in range(64)])
    beyond = n_activ - ties.minkowski_sum(circle)
    beyond.merge()
    if not beyond.is_empty():
        parts = [str(polygon.bbox().to_dtype(layout.dbu)) for polygon in beyond.each()]
        raise RuntimeError(f"LU.b: {len(parts)} parts of N+ Activ beyond {LU_REACH} um of a substrate tie:\n  "
                           + "\n  ".join(parts[:20]))


def main():
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    draw_core(layout)
    folder = os.path.dirname(OUTPUT)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(OUTPUT)


main()
