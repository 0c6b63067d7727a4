# Placement and routing helpers

import itertools
import json
import math
import os

import pya

GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN = 2
TEXT = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# cut between METALS[i] and METALS[i + 1]: size, space, enclosure below, enclosure above
CUTS = [
    ("Via1", 0.19, 0.29, 0.05, 0.05),
    ("Via2", 0.19, 0.29, 0.05, 0.05),
    ("Via3", 0.19, 0.29, 0.05, 0.05),
    ("Via4", 0.19, 0.29, 0.05, 0.05),
    ("TopVia1", 0.42, 0.42, 0.10, 0.42),
]
CONT_SIZE = 0.16
CONT_SPACE = 0.20

# average current limits of the kit (11 years at 105 C), mA per um of width or per cut
CURRENT = {
    "Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
    "TopMetal1": 15.0,
    "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
}


def snap(value):
    return round(value / GRID) * GRID


def snap_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def width_for(current_ma, metal):
    return snap_up(current_ma / CURRENT[metal])


def capacity(cuts):
    """Average current, in mA, that the scarcest cut layer of a via count carries."""
    return min(CURRENT[cut] * count for cut, count in cuts.items())


def micron(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


def subtract(interval, keepouts):
    """Parts of interval (lo, hi) outside every keepout interval."""
    parts = [interval]
    for k_lo, k_hi in keepouts:
        next_parts = []
        for lo, hi in parts:
            if k_hi <= lo or k_lo >= hi:
                next_parts.append((lo, hi))
                continue
            if k_lo > lo:
                next_parts.append((lo, k_lo))
            if k_hi < hi:
                next_parts.append((k_hi, hi))
        parts = next_parts
    return parts


class Canvas:
    """Top cell in um, optionally seen through a mirror at x = 0."""

    def __init__(self, name, technology="sg13g2"):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = technology
        self.top = self.layout.create_cell(name)
        self.flip = False
        self._indexes = {}

    def mirrored(self):
        view = Canvas.__new__(Canvas)
        view.__dict__.update(self.__dict__)
        view.flip = not self.flip
        return view

    def index(self, layer, purpose=None):
        number, datatype = LAYERS[layer]
        if purpose is not None:
            datatype = purpose
        key = (number, datatype)
        if key not in self._indexes:
            self._indexes[key] = self.layout.layer(number, datatype)
        return self._indexes[key]

    def _box(self, x1, y1, x2, y2):
        if self.flip:
            x1, x2 = -x2, -x1
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))

    def rect(self, layer, x1, y1, x2, y2, purpose=None):
        box = self._box(x1, y1, x2, y2)
        if box.width() <= 0 or box.height() <= 0:
            return None
        self.top.shapes(self.index(layer, purpose)).insert(box)
        return box

    def array(self, layer, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a box; returns the count."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = int(math.floor((x2 - x1 + space) / pitch + 1e-6))
        rows = int(math.floor((y2 - y1 + space) / pitch + 1e-6))
        if columns < 1 or rows < 1:
            return 0
        x0 = snap(x1 + (x2 - x1 - (columns * pitch - space)) / 2)
        y0 = snap(y1 + (y2 - y1 - (rows * pitch - space)) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def contacts(self, x1, y1, x2, y2):
        return self.array("Cont", x1, y1, x2, y2, CONT_SIZE, CONT_SPACE)

    def vias(self, lower, x1, y1, x2, y2):
        """Cut array from metal `lower` to the next metal inside a box both metals cover."""
        cut, size, space, below, above = CUTS[METALS.index(lower)]
        inset = max(below, above)
        return self.array(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset, size, space)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Pads on every metal from lower to upper with full via arrays between; returns cuts per layer."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(METALS[level], x1, y1, x2, y2)
        return {CUTS[level][0]: self.vias(METALS[level], x1, y1, x2, y2) for level in range(first, last)}

    def stacks(self, lower, upper, x1, y1, x2, y2, keepouts=(), pad=1.4, pitch=2.8):
        """Repeated stacks along x over a bus, clear of keepout intervals; returns cuts per layer."""
        placed = {}
        for lo, hi in subtract((x1, x2), keepouts):
            span = hi - lo
            if span < pad:
                continue
            count = max(1, int((span - pad) // pitch) + 1)
            step = (span - pad) / (count - 1) if count > 1 else 0.0
            for number in range(count):
                x = snap(lo + number * step)
                for cut, cuts in self.stack(lower, upper, x, y1, x + pad, y2).items():
                    placed[cut] = placed.get(cut, 0) + cuts
        return placed

    def label(self, metal, text, x1, y1, x2, y2):
        box = self.rect(metal, x1, y1, x2, y2, purpose=PIN)
        center = pya.DVector(snap(box.center().x), snap(box.center().y))
        self.top.shapes(self.index(metal, TEXT)).insert(pya.DText(text, pya.DTrans(center)))

    def pcell(self, name, params, x, y):
        """Place a SG13_dev PCell with its origin at (x, y); returns its cell."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the SG13_dev library has no PCell {name}")
        if self.flip:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(-x), snap(y)))
        else:
            trans = pya.DTrans(pya.DVector(snap(x), snap(y)))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def boxes(self, cell, layer):
        """Boxes of one layer of a placed cell, in the cell's own coordinates."""
        found = []
        for shape in cell.shapes(self.index(layer)).each():
            found.append(shape.dbbox())
        return found

    def write(self, path):
        self.layout.write(path)


class MosRow:
    """One multi-finger PCell with its fingers strapped to two buses and a gate bar."""

    POLY_EXTENSION = 0.18
    BAR_GAP = 0.18
    BAR_HEIGHT = 0.44
    PAD = 0.30
    STRAP_M1 = 0.26

    def __init__(self, canvas, kind, fingers, finger_width, length, x, y):
        total = finger_width * fingers
        self.kind = kind
        self.fingers = fingers
        self.cell = canvas.pcell(kind, {"w": micron(total), "l": micron(length), "ng": str(fingers)}, x, y)
        activ = max(canvas.boxes(self.cell, "Activ"), key=lambda box: box.area())
        strips = sorted(canvas.boxes(self.cell, "Metal1"), key=lambda box: box.left)
        poly = sorted(canvas.boxes(self.cell, "GatPoly"), key=lambda box: box.left)
        self.x0 = x + activ.left
        self.x1 = x + activ.right
        self.y0 = y + activ.bottom
        self.y1 = y + activ.top
        self.strips = [x + (box.left + box.right) / 2 for box in strips]
        self.gates = [(x + box.left, x + box.right) for box in poly]
        self.poly_extension = activ.bottom - poly[0].bottom
        self.pitch = self.strips[1] - self.strips[0]
        self.length = self.x1 - self.x0

    def role(self, number):
        return "S" if number % 2 == 0 else "D"

    def gate_center(self, side):
        offset = self.poly_extension + self.BAR_GAP / 2 + self.BAR_HEIGHT / 2
        return self.y1 + offset if side == "top" else self.y0 - offset

    @classmethod
    def reach(cls, gate_side):
        """Distance from the Activ edge to the outermost shape on a side with or without the gate bar."""
        if not gate_side:
            return cls.POLY_EXTENSION
        return cls.POLY_EXTENSION + cls.BAR_GAP / 2 + cls.BAR_HEIGHT / 2 + max(cls.PAD, cls.BAR_HEIGHT / 2)

    def strap(self, canvas, buses, strap_width):
        """M1 widening, M2 straps and vias; buses maps S and D to the y range each uses over this row."""
        via1 = CUTS[0]
        half = via1[1] / 2
        for number, xc in enumerate(self.strips):
            bus_low, bus_high = buses[self.role(number)]
            low = min(self.y0, bus_low)
            high = max(self.y1, bus_high)
            canvas.rect("Metal1", xc - self.STRAP_M1 / 2, self.y0, xc + self.STRAP_M1 / 2, self.y1)
            canvas.rect("Metal2", xc - strap_width / 2, low, xc + strap_width / 2, high)
            canvas.array("Via1", xc - half, self.y0 + 0.05, xc + half, self.y1 - 0.05, via1[1], 0.22)
            canvas.array("Via2", xc - half, bus_low + 0.05, xc + half, bus_high - 0.05, via1[1], 0.22)

    def gate(self, canvas, side, stack_x, metal="Metal4"):
        """Poly bar over the finger ends, contacted to a Metal1 bar, and a via stack at stack_x."""
        center = self.gate_center(side)
        bar_low, bar_high = center - self.BAR_HEIGHT / 2, center + self.BAR_HEIGHT / 2
        if side == "top":
            finger_low, finger_high = self.y1, bar_low
        else:
            finger_low, finger_high = bar_high, self.y0
        for left, right in self.gates:
            canvas.rect("GatPoly", left, finger_low, right, finger_high)
        stack_low, stack_high = sorted(stack_x)
        left = min(self.gates[0][0], stack_low)
        right = max(self.gates[-1][1], stack_high)
        canvas.rect("GatPoly", left, bar_low, right, bar_high)
        canvas.contacts(left + 0.07, bar_low + 0.07, right - 0.07, bar_high - 0.07)
        canvas.rect("Metal1", left, center - 0.13, right, center + 0.13)
        canvas.stack("Metal1", metal, stack_low, center - self.PAD, stack_high, center + self.PAD)
        return center - self.PAD, center + self.PAD


def guard_ring(canvas, x1, y1, x2, y2, width, tie_metal="Metal3"):
    """Closed p+ ring (Activ, pSD, Cont, Metal1) with its bottom side tied up to tie_metal."""
    sides = [
        (x1, y1, x2, y1 + width),
        (x1, y2 - width, x2, y2),
        (x1, y1, x1 + width, y2),
        (x2 - width, y1, x2, y2),
    ]
    for sx1, sy1, sx2, sy2 in sides:
        canvas.rect("Activ", sx1, sy1, sx2, sy2)
        canvas.rect("Metal1", sx1, sy1, sx2, sy2)
    canvas.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + width + 0.1)
    canvas.rect("pSD", x1 - 0.1, y2 - width - 0.1, x2 + 0.1, y2 + 0.1)
    canvas.rect("pSD", x1 - 0.1, y1 - 0.1, x1 + width + 0.1, y2 + 0.1)
    canvas.rect("pSD", x2 - width - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    # contact each side, corners once
    inset = 0.07
    canvas.contacts(x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    canvas.contacts(x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    canvas.contacts(x1 + inset, y1 + width + 0.2, x1 + width - inset, y2 - width - 0.2)
    canvas.contacts(x2 - width + inset, y1 + width + 0.2, x2 - inset, y2 - width - 0.2)

    # tie the bottom side upwards
    canvas.stack("Metal1", tie_metal, x1, y1, x2, y1 + width)


def tap_strip(canvas, x1, y1, x2, y2, p_type=False):
    """Contacted Activ strip with Metal1: n+ in an NWell, or p+ to the substrate."""
    canvas.rect("Activ", x1, y1, x2, y2)
    canvas.rect("Metal1", x1, y1, x2, y2)
    canvas.contacts(x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if p_type:
        canvas.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)


class MimUnit:
    """One cmim PCell with the bounding boxes of its plates."""

    def __init__(self, canvas, width, length, x, y):
        self.cell = canvas.pcell("cmim", {"w": micron(width), "l": micron(length)}, x, y)
        mim = canvas.boxes(self.cell, "MIM")[0]
        bottom = canvas.boxes(self.cell, "Metal5")[0]
        top = canvas.boxes(self.cell, "TopMetal1")[0]
        self.mim = (x + mim.left, y + mim.bottom, x + mim.right, y + mim.top)
        self.bottom = (x + bottom.left, y + bottom.bottom, x + bottom.right, y + bottom.top)
        self.top = (x + top.left, y + top.bottom, x + top.right, y + top.top)


class SizesError(Exception):
    pass


def number(device, key, integer=False, allow_zero=False):
    value = device.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"device {device.get('name')} needs a number for '{key}', got {value!r}")
    if value < 0 or (value == 0 and not allow_zero):
        raise SizesError(f"device {device.get('name')} needs a {'non-negative' if allow_zero else 'positive'} "
                         f"number for '{key}', got {value!r}")
    if integer:
        if value != int(value):
            raise SizesError(f"device {device.get('name')} needs a whole number for '{key}', got {value!r}")
        return int(value)
    return float(value)


def read_devices(path, cell, ports, topology, pcells):
    if not path:
        raise SizesError("no sizes file given (use -rd sizes=PATH)")
    if not os.path.isfile(path):
        raise SizesError(f"sizes file {path} does not exist")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizesError(f"sizes file {path} cannot be read as JSON: {' '.join(str(error).split())}")
    if not isinstance(data, dict):
        raise SizesError(f"sizes file {path} does not hold a JSON object")
    if data.get("cell") != cell:
        raise SizesError(f"sizes file {path} is for cell {data.get('cell')!r}, not {cell}")
    if data.get("pins") != ports:
        raise SizesError(f"sizes file {path} lists pins {data.get('pins')!r}, expected {ports}")
    devices = data.get("devices")
    if not isinstance(devices, list):
        raise SizesError(f"sizes file {path} has no device list")

    # check every device against the topology
    sizes = {}
    for device in devices:
        if not isinstance(device, dict) or device.get("name") not in topology:
            raise SizesError(f"sizes file {path} has an unexpected device entry {device!r}")
        name = device["name"]
        if name in sizes:
            raise SizesError(f"device {name} appears twice in {path}")
        model, nets = topology[name]
        if device.get("model") != model:
            raise SizesError(f"device {name} must be a {model}, got {device.get('model')!r}")
        if device.get("nets") != nets:
            raise SizesError(f"device {name} connects {device.get('nets')!r}, expected {nets}")
        # size an npn13G2 by its emitter count, since its PCell has no w or l
        if model == "npn13G2":
            sizes[name] = {"nx": number(device, "nx", integer=True), "m": number(device, "m", integer=True)}
            continue
        entry = {"w": number(device, "w"), "l": number(device, "l"), "m": number(device, "m", integer=True)}
        if model in pcells:
            entry["ng"] = number(device, "ng", integer=True)
        if model == "rppd":
            entry["b"] = number(device, "b", integer=True, allow_zero=True)
        sizes[name] = entry
    missing = sorted(set(topology) - set(sizes))
    if missing:
        raise SizesError(f"sizes file {path} lacks devices {', '.join(missing)}")
    return sizes


def spread(fingers, rows):
    base, extra = divmod(fingers, rows)
    return [base + 1 if index < extra else base for index in range(rows)]


def flip_role(role):
    return "D" if role == "S" else "S"


def plan_rows(groups, clash=()):
    """Choose each device's first bottom role so that facing buses share nets, with GND at the bottom.

    Among the plans that share most, the one with fewest facing pairs of the nets in clash wins.
    """
    clash = set(clash)
    best = None
    for choice in itertools.product("SD", repeat=len(groups)):
        rows = []
        for (device, counts), first in zip(groups, choice):
            role = first
            for fingers in counts:
                rows.append({"device": device, "fingers": fingers, "bottom": role, "top": flip_role(role)})
                role = flip_role(role)
        if rows[0]["device"].nets[rows[0]["bottom"]] != "GND":
            continue
        facing = [
            {lower["device"].nets[lower["top"]], upper["device"].nets[upper["bottom"]]}
            for lower, upper in zip(rows, rows[1:])
        ]
        shared = sum(1 for nets in facing if len(nets) == 1)
        clashes = sum(1 for nets in facing if clash and nets == clash)
        if best is None or (shared, -clashes) > best[0]:
            best = ((shared, -clashes), rows)
    return best[1]


def plan_buses(plan, split):
    """Split each row into a bottom and a top bus, merging facing halves of neighbouring rows with one net."""
    buses = []
    for index, row in enumerate(plan):
        nets = row["device"].nets
        low_range = (row["y0"], row["mid"] - split)
        high_range = (row["mid"] + split, row["y1"])
        row["own"] = {row["bottom"]: low_range, row["top"]: high_range}
        net = nets[row["bottom"]]
        if buses and buses[-1]["net"] == net and buses[-1]["rows"][-1] is plan[index - 1]:
            buses[-1]["y1"] = low_range[1]
            buses[-1]["rows"].append(row)
        else:
            buses.append({"net": net, "y0": low_range[0], "y1": low_range[1], "rows": [row]})
        buses.append({"net": nets[row["top"]], "y0": high_range[0], "y1": high_range[1], "rows": [row]})
    return buses


def merge_stripes(intervals, height, space):
    grown = []
    for y0, y1 in sorted(intervals):
        if y1 - y0 < height:
            middle = (y0 + y1) / 2
            y0, y1 = middle - height / 2, middle + height / 2
        if grown and y0 - grown[-1][1] < space:
            grown[-1] = (grown[-1][0], max(grown[-1][1], y1))
        else:
            grown.append((y0, y1))
    return [(snap(y0), snap(y1)) for y0, y1 in grown]
