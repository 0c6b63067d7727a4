# Shared layout parts

import math
from collections import namedtuple

import place

# npn arrays, um
NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21
MAX_ASPECT = 1.5
EMITTER_TRACKS = ((-0.70, -0.25), (0.25, 0.70))
COLLECTOR_TRACKS = ((1.45, 1.90), (2.20, 2.65))
BASE_TRACKS = ((-1.95, -1.50), (-2.70, -2.25))
EMITTER_REACH = 0.925
STUB = 0.2
BASE_PAD = 0.3
SPINE = 0.6
SPINE_OFFSET = 1.3
DUMMY_STRAP = 0.3
DUMMY_STYLES = ("ring", "ends")

# resistor rows, um
RES_SPACE = 0.6
LINK_METALS = ("Metal2", "Metal3")
LINK_OFFSET = 0.45
LINK_PITCH = 1.0
LINK_WIDTH = 0.5
METAL_AREA = 0.144

Chain = namedtuple("Chain", "start end reverse", defaults=(False,))


class LayoutError(Exception):
    pass


# small helpers

def shifted(box, x, y):
    return (x + box.left, y + box.bottom, x + box.right, y + box.top)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def vline(canvas, metal, x, y1, y2, width):
    canvas.rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hline(canvas, metal, y, x1, x2, width):
    canvas.rect(metal, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def join(canvas, lower, upper, x1, y1, x2, y2):
    """Vias from metal lower up to metal upper inside a box that both already cover."""
    first, last = place.METALS.index(lower), place.METALS.index(upper)
    for level in range(first, last):
        if level > first:
            canvas.rect(place.METALS[level], x1, y1, x2, y2)
        canvas.vias(place.METALS[level], x1, y1, x2, y2)


def pin_box(canvas, cell, layer, text, x, y):
    """Pin shape of a PCell terminal found by the label that the PCell writes on the TEXT layer."""
    label = None
    for shape in cell.shapes(canvas.layout.layer(63, 0)).each():
        if shape.is_text() and shape.text_string == text:
            label = shape.dtext.trans.disp
    if label is None:
        raise LayoutError(f"{cell.name} has no {text} label")
    for box in canvas.boxes(cell, layer):
        if box.contains(label):
            return shifted(box, x, y)
    raise LayoutError(f"{cell.name} has no {layer} under its {text} label")


def gate_bar(canvas, row, side, x_from):
    """Gate bar of a MosRow run out to x_from, where a neighbouring row's stack serves it.

    Contacts are placed over this row's own gates only, since a second array over the shared stack would
    land off the pitch of the first.
    """
    center = row.gate_center(side)
    bar_low, bar_high = center - row.BAR_HEIGHT / 2, center + row.BAR_HEIGHT / 2
    if side == "top":
        finger_low, finger_high = row.y1, bar_low
    else:
        finger_low, finger_high = bar_high, row.y0
    for left, right in row.gates:
        canvas.rect("GatPoly", left, finger_low, right, finger_high)
    left, right = min(row.gates[0][0], x_from), max(row.gates[-1][1], x_from)
    canvas.rect("GatPoly", left, bar_low, right, bar_high)
    canvas.contacts(row.gates[0][0] + 0.07, bar_low + 0.07, row.gates[-1][1] - 0.07, bar_high - 0.07)
    canvas.rect("Metal1", left, center - 0.13, right, center + 0.13)


# npn arrays

def choose_grid(total):
    """Columns and rows that hold exactly total units, the squarest in um."""
    best = None
    for columns in range(1, total + 1):
        if total % columns:
            continue
        rows = total // columns
        width, height = columns * NPN_PITCH_X, rows * NPN_PITCH_Y
        skew = abs(math.log(width / height))
        if skew > math.log(MAX_ASPECT):
            continue
        if best is None or skew < best[0]:
            best = (skew, columns, rows)
    if best is None:
        raise LayoutError(f"{total} npn13G2 units fill no array within an aspect ratio of {MAX_ASPECT}")
    return best[1], best[2]


def centroid_pattern(columns, rows, count):
    """Slots of the small group, in pairs mirrored through the array's centre, spread as far apart as they go."""
    chosen = []
    if count % 2:
        if columns % 2 == 0 or rows % 2 == 0:
            raise LayoutError(f"an odd count of {count} units needs an array with a centre unit, "
                              f"not {columns} x {rows}")
        chosen.append(((columns - 1) // 2, (rows - 1) // 2))

    def edge(slot):
        return min(slot[0] + 0.5, columns - 0.5 - slot[0], slot[1] + 0.5, rows - 0.5 - slot[1])

    middle = ((columns - 1) / 2, (rows - 1) / 2)
    while len(chosen) < count:
        best = None
        for row in range(rows):
            for column in range(columns):
                slot = (column, row)
                mirror = (columns - 1 - column, rows - 1 - row)
                if slot in chosen or mirror == slot:
                    continue
                spread = min([math.dist(slot, other) for other in chosen + [mirror]] + [2 * edge(slot)])
                key = (round(spread, 6), -math.dist(slot, middle), -row, -column)
                if best is None or key > best[0]:
                    best = (key, slot, mirror)
        chosen += [best[1], best[2]]
    return set(chosen)


def centroid_rows(counts):
    """Rows, top first, of the squarest array with the first group's units mirrored through its centre."""
    if len(counts) != 2:
        raise LayoutError(f"a common-centroid array takes two groups, not {len(counts)}")
    (small, small_count), (large, large_count) = counts.items()
    columns, rows = choose_grid(small_count + large_count)
    pattern = centroid_pattern(columns, rows, small_count)
    return [[small if (column, row) in pattern else large for column in range(columns)]
            for row in reversed(range(rows))]


def dummy_count(columns, rows, dummies):
    return 2 * (columns + rows) + 4 if dummies == "ring" else 2 * rows


class NpnArray:
    """One or two groups of npn13G2 units on shared substrate rings, with dummies in a ring or at the row ends.

    Working units sit at columns 1 to columns and rows 1 to rows from the bottom left. The first group's
    spines are placed at the left and the second's at the right.
    """

    def __init__(self, canvas, rows, nets, dummies, dummy_net, left, bottom):
        if dummies not in DUMMY_STYLES:
            raise LayoutError(f"npn dummies are placed as {' or '.join(DUMMY_STYLES)}, not {dummies!r}")
        if not 1 <= len(nets) <= len(EMITTER_TRACKS):
            raise LayoutError(f"an npn array holds one or two groups, not {len(nets)}")
        if not rows or not rows[0] or any(len(row) != len(rows[0]) for row in rows):
            raise LayoutError("the rows of an npn array must be equally long and not empty")
        unknown = sorted({name for row in rows for name in row} - set(nets))
        if unknown:
            raise LayoutError(f"npn array rows name groups without nets: {', '.join(unknown)}")
        self.canvas = canvas
        self.nets = dict(nets)
        self.order = list(nets)
        self.dummies = dummies
        self.dummy_net = dummy_net
        self.columns, self.rows = len(rows[0]), len(rows)
        self.units = {(column + 1, self.rows - index): name
                      for index, row in enumerate(rows) for column, name in enumerate(row)}
        self.first_row, self.last_row = (0, self.rows + 1) if dummies == "ring" else (1, self.rows)
        self.shared_base = len({terminals["b"] for terminals in self.nets.values()}) == 1

        # size a unit in a layout of its own, so that no unplaced variant lands in the GDS
        probe = place.Canvas("probe")
        unit = probe.pcell("npn13G2", {"Nx": 1}, 0.0, 0.0)
        self.unit_box = unit.dbbox()
        self.x0 = place.snap(left - self.unit_box.left)
        self.y0 = place.snap(bottom - self.unit_box.bottom - self.first_row * NPN_PITCH_Y)
        self.left = left
        self.bottom = bottom
        self.right = self.x(self.columns + 1) + self.unit_box.right
        self.top = self.y(self.last_row) + self.unit_box.top

        # put each group's collector and emitter spines over its side's dummies and its base in a gap
        sides = (self.x(0), self.x(self.columns + 1))
        gaps = ((sides[0] + self.x(1)) / 2, (self.x(self.columns) + sides[1]) / 2)
        self.spines = {}
        for index, name in enumerate(self.order):
            self.add_spine(self.nets[name]["c"], sides[index] - SPINE_OFFSET)
            self.add_spine(self.nets[name]["e"], sides[index] + SPINE_OFFSET)
        for index, name in enumerate(self.order):
            self.add_spine(self.nets[name]["b"], gaps[1] if self.shared_base else gaps[index])

    def add_spine(self, net, x):
        if net in self.spines and self.spines[net] != x:
            raise LayoutError(f"net {net} needs two spines in the npn array; give each group its own "
                              f"collector and emitter nets")
        self.spines[net] = x

    def x(self, column):
        return self.x0 + column * NPN_PITCH_X

    def y(self, row):
        return self.y0 + row * NPN_PITCH_Y

    def draw(self):
        canvas = self.canvas
        last_column = self.columns + 1
        pins = {}
        for row in range(self.first_row, self.last_row + 1):
            for column in range(last_column + 1):
                x, y = self.x(column), self.y(row)
                cell = canvas.pcell("npn13G2", {"Nx": 1}, x, y)
                pins[(column, row)] = {
                    "C": pin_box(canvas, cell, "Metal1", "C", x, y),
                    "B": pin_box(canvas, cell, "Metal1", "B", x, y),
                    "E": pin_box(canvas, cell, "Metal2", "E", x, y),
                }
        self.pins = pins
        base = pins[(1, 1)]["B"]
        self.base = (base[1] - self.y(1), base[3] - self.y(1))
        self.draw_dummies()

        groups = len(self.order)
        for row in range(1, self.rows + 1):
            y = self.y(row)

            # run a shared base to a stack in the right gap
            if self.shared_base:
                gap_x = self.spines[self.nets[self.order[0]]["b"]]
                low, high = pins[(1, row)]["B"][1], pins[(1, row)]["B"][3]
                canvas.rect("Metal1", pins[(1, row)]["B"][0], low, gap_x + BASE_PAD, high)
                middle = (low + high) / 2
                canvas.stack("Metal1", "Metal4", gap_x - BASE_PAD, middle - 0.2, gap_x + BASE_PAD, middle + 0.2)

            # run each group's tracks over the whole row
            for index, name in enumerate(self.order):
                nets = self.nets[name]
                self.track(index, nets["e"], EMITTER_TRACKS[index], EMITTER_REACH, y)
                self.track(index, nets["c"], COLLECTOR_TRACKS[index], STUB, y)
                if not self.shared_base:
                    self.track(index, nets["b"], BASE_TRACKS[index], STUB, y)

            # drop each unit onto its own tracks, the same way for every group
            for column in range(1, self.columns + 1):
                x = self.x(column)
                index = self.order.index(self.units[(column, row)])
                emitter = EMITTER_TRACKS[index]
                for offset in (-0.205, 0.205):
                    canvas.array("Via2", x + offset - 0.095, y + emitter[0], x + offset + 0.095, y + emitter[1],
                                 0.19, 0.22)
                collector = pins[(column, row)]["C"]
                self.stub(x, collector, collector[1], y + COLLECTOR_TRACKS[groups - 1][1], COLLECTOR_TRACKS[index], y)
                if not self.shared_base:
                    base = pins[(column, row)]["B"]
                    self.stub(x, base, y + BASE_TRACKS[groups - 1][0], base[3], BASE_TRACKS[index], y)

        # draw the spines over the active rows
        lowest = self.base[0] if self.shared_base else BASE_TRACKS[groups - 1][0]
        low = self.y(1) + min(EMITTER_TRACKS[0][0], lowest) - 0.2
        high = self.y(self.rows) + COLLECTOR_TRACKS[groups - 1][1]
        for net, x in self.spines.items():
            canvas.rect("Metal4", x - SPINE / 2, low, x + SPINE / 2, high)
        self.spine_low, self.spine_high = low, high

    def draw_dummies(self):
        """Short every dummy and tie the dummies together on Metal1."""
        canvas = self.canvas
        pins = self.pins
        strap = DUMMY_STRAP
        last_column = self.columns + 1
        for (column, row), pin in pins.items():
            if (column, row) in self.units:
                continue
            x = self.x(column)
            canvas.rect("Metal1", x - strap, pin["B"][1], x + strap, pin["C"][3])

        # join each end column, and in a ring the bottom and top rows too
        self.dummy_straps = []
        for column in (0, last_column):
            x = self.x(column)
            box = (x - strap, pins[(0, self.first_row)]["B"][1], x + strap, pins[(0, self.last_row)]["C"][3])
            canvas.rect("Metal1", *box)
            self.dummy_straps.append(box)
        if self.dummies == "ring":
            for row in (self.first_row, self.last_row):
                low, high = pins[(0, row)]["B"][1], pins[(0, row)]["B"][3]
                canvas.rect("Metal1", self.x(0) - strap, low, self.x(last_column) + strap, high)

    def track(self, index, net, span, reach, y):
        """Metal3 track of one net from its spine across every unit of a row."""
        spine = self.spines[net]
        if index == 0:
            start, end = spine - SPINE / 2, self.x(self.columns) + reach
        else:
            start, end = self.x(1) - reach, spine + SPINE / 2
        self.canvas.rect("Metal3", start, y + span[0], end, y + span[1])
        self.canvas.vias("Metal3", spine - SPINE / 2, y + span[0], spine + SPINE / 2, y + span[1])

    def stub(self, x, pin, low, high, track, y):
        """Metal2 stub from a Metal1 pin over the tracks, with vias to the pin and to one track."""
        canvas = self.canvas
        canvas.rect("Metal2", x - STUB, low, x + STUB, high)
        middle = (pin[1] + pin[3]) / 2
        canvas.rect("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
        canvas.array("Via2", x - 0.095, y + track[0], x + 0.095, y + track[1], 0.19, 0.22)

    def report(self, symbols):
        return ["".join(symbols[self.units[(column, row)]] for column in range(1, self.columns + 1))
                for row in reversed(range(1, self.rows + 1))]


# resistor rows

def interleave(counts):
    """Order of matched chains in one row, each chain's units in pairs mirrored about the middle."""
    names = list(counts)
    total = sum(counts.values())
    order = [None] * total
    pairs = total // 2

    # put one odd chain in the middle and split the innermost pairs between the others
    odd = [name for name in names if counts[name] % 2]
    if total % 2:
        order[pairs] = odd.pop(0)
    split = set()
    for number in range(0, len(odd), 2):
        index = pairs - 1 - number // 2
        order[index], order[total - 1 - index] = odd[number], odd[number + 1]
        split.add(index)

    # spread each chain's pairs over the pairs left, the last chain taking the rest
    free = [index for index in range(pairs) if index not in split]
    for name in names[:-1]:
        wanted = counts[name] // 2
        picks = [free[int((k + 0.5) * len(free) / wanted)] for k in range(wanted)]
        for index in picks:
            order[index] = order[total - 1 - index] = name
        free = [index for index in free if index not in picks]
    for index in free:
        order[index] = order[total - 1 - index] = names[-1]
    return order


class ResistorRow:
    """Equal rppd units in a row, each chain in series with links above and below on its own track level."""

    def __init__(self, canvas, width, length, slots, chains, dummy_net):
        """slots: chain name, or None for a dummy, of each unit from left to right; chains: name -> Chain,
        whose start is at the top of its first unit (its last with reverse)."""
        missing = sorted(set(chains) - set(slots))
        unknown = sorted({slot for slot in slots if slot is not None} - set(chains))
        if missing or unknown:
            raise LayoutError(f"resistor row slots lack chains {missing} or name unknown chains {unknown}")
        self.canvas = canvas
        self.params = {"w": place.micron(width), "l": place.micron(length), "b": "0"}
        probe = place.Canvas("probe")
        cell = probe.pcell("rppd", self.params, 0.0, 0.0)
        self.body = cell.dbbox()
        self.pitch = place.snap(self.body.width() + RES_SPACE)
        self.slots = slots
        self.chains = chains
        self.dummy_net = dummy_net

        # reserve two levels even for a single chain, so that its heads stay level with an interleaved row
        self.levels = max(2, len(chains))
        self.reach = LINK_OFFSET + (self.levels - 1) * LINK_PITCH + LINK_WIDTH
        heads = probe.boxes(cell, "Metal1")
        self.head_offsets = (min(box.bottom for box in heads), max(box.top for box in heads))
        self.width = (len(slots) - 1) * self.pitch + self.body.width()
        self.height = self.head_offsets[1] - self.head_offsets[0] + 2 * self.reach

    def place(self, left, bottom):
        """Put the row's left edge at left and the outer edge of its lower tracks at bottom."""
        self.x0 = place.snap(left - self.body.left)
        self.y0 = place.snap(bottom + self.reach - self.head_offsets[0])
        self.left = left
        self.right = left + self.width
        self.bottom = bottom
        self.top = bottom + self.height
        self.head_low = self.y0 + self.head_offsets[0]
        self.head_high = self.y0 + self.head_offsets[1]
        return self

    def slot_x(self, index):
        return self.x0 + index * self.pitch

    def draw(self):
        canvas = self.canvas
        heads = []
        for index in range(len(self.slots)):
            x = self.slot_x(index)
            cell = canvas.pcell("rppd", self.params, x, self.y0)
            found = sorted((shifted(box, x, self.y0) for box in canvas.boxes(cell, "Metal1")), key=lambda box: box[1])
            if len(found) != 2:
                raise LayoutError(f"the rppd PCell drew {len(found)} Metal1 heads where 2 were expected")
            heads.append({"bottom": found[0], "top": found[1]})
        self.heads = heads

        # link each chain in series from the top of its first unit, turning at alternate ends
        terminals = []
        for level, (name, chain) in enumerate(self.chains.items()):
            members = [index for index, slot in enumerate(self.slots) if slot == name]
            if chain.reverse:
                members.reverse()
            for number, (one, two) in enumerate(zip(members, members[1:])):
                side = "bottom" if number % 2 == 0 else "top"
                self.link(heads[one][side], heads[two][side], side, level)
            end_side = "bottom" if len(members) % 2 else "top"
            terminals.append((chain.start, heads[members[0]]["top"], "top"))
            terminals.append((chain.end, heads[members[-1]][end_side], end_side))
        for index, slot in enumerate(self.slots):
            if slot is None:
                terminals += [(self.dummy_net, heads[index]["bottom"], "bottom"),
                              (self.dummy_net, heads[index]["top"], "top")]
        self.terminals = terminals

    def track_y(self, side, level):
        metal = LINK_METALS[level % len(LINK_METALS)]
        offset = LINK_OFFSET + level * LINK_PITCH
        if side == "top":
            return metal, self.head_high + offset + LINK_WIDTH / 2
        return metal, self.head_low - offset - LINK_WIDTH / 2

    def link(self, one, two, side, level):
        canvas = self.canvas
        metal, y = self.track_y(side, level)
        for head in (one, two):
            x1, y1, x2, y2 = head
            width = min(LINK_WIDTH, x2 - x1)
            if level < len(LINK_METALS):
                canvas.rect("Metal2", *self.landing(head, metal))
                canvas.vias("Metal1", x1, y1, x2, y2)
                if metal == "Metal3":
                    canvas.rect("Metal3", x1, y1, x2, y2)
                    canvas.vias("Metal2", x1, y1, x2, y2)
                vline(canvas, metal, (x1 + x2) / 2, (y1 + y2) / 2, y, width)
                continue

            # run an outer level out on Metal1, since the inner levels' links cross its path
            x = (x1 + x2) / 2
            vline(canvas, "Metal1", x, (y1 + y2) / 2, y, width)
            canvas.stack("Metal1", metal, x - width / 2, y - LINK_WIDTH / 2, x + width / 2, y + LINK_WIDTH / 2)
        hline(canvas, metal, y, centre(one)[0] - min(LINK_WIDTH, one[2] - one[0]) / 2,
              centre(two)[0] + min(LINK_WIDTH, two[2] - two[0]) / 2, LINK_WIDTH)

    def landing(self, head, metal):
        """Metal2 pad on a head, grown away from the body to the minimum area where no Metal2 line leaves it."""
        x1, y1, x2, y2 = head
        height = place.snap_up(METAL_AREA / (x2 - x1))
        if metal == "Metal2" or y2 - y1 >= height:
            return head
        if y1 > self.y0:
            return (x1, y1, x2, y1 + height)
        return (x1, y2 - height, x2, y2)

    def lift(self, head):
        """Stack from a head up to Metal4, stretched away from the body to give the upper pads their area."""
        x1, y1, x2, y2 = head
        if y1 > self.y0:
            y2 = max(y2, y1 + 0.5)
        else:
            y1 = min(y1, y2 - 0.5)
        self.canvas.rect("Metal1", x1, y1, x2, y2)
        self.canvas.stack("Metal1", "Metal4", x1, y1, x2, y2)
        return (x1, y1, x2, y2)


# routing

class Wires:
    """Routing shapes on Metal2 to TopMetal1 with their nets, refusing a shape that comes too near another net."""

    SPACING = {"Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64}

    def __init__(self, canvas):
        self.canvas = canvas
        self.shapes = {layer: [] for layer in self.SPACING}

    def rect(self, layer, net, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        space = self.SPACING[layer] - 1e-6
        for other, box in self.shapes[layer]:
            if other == net:
                continue
            if x1 < box[2] + space and box[0] < x2 + space and y1 < box[3] + space and box[1] < y2 + space:
                raise LayoutError(f"{layer} of {net} at ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f}) comes within "
                                  f"{self.SPACING[layer]} um of {other} at ({box[0]:.2f}, {box[1]:.2f}) to "
                                  f"({box[2]:.2f}, {box[3]:.2f})")
        self.shapes[layer].append((net, (x1, y1, x2, y2)))
        self.canvas.rect(layer, x1, y1, x2, y2)

    def vline(self, layer, net, x, y1, y2, width):
        self.rect(layer, net, x - width / 2, y1, x + width / 2, y2)

    def hline(self, layer, net, y, x1, x2, width):
        self.rect(layer, net, x1, y - width / 2, x2, y + width / 2)

    def stack(self, lower, upper, net, x1, y1, x2, y2):
        """Pads from lower to upper with vias between; only the pads above Metal1 are checked."""
        first, last = place.METALS.index(lower), place.METALS.index(upper)
        for level in range(first, last + 1):
            metal = place.METALS[level]
            if metal in self.SPACING:
                self.rect(metal, net, x1, y1, x2, y2)
            else:
                self.canvas.rect(metal, x1, y1, x2, y2)
        for level in range(first, last):
            self.canvas.vias(place.METALS[level], x1, y1, x2, y2)

    def via(self, lower, x1, y1, x2, y2):
        self.canvas.vias(lower, x1, y1, x2, y2)

    def free_x(self, layer, low, high, y1, y2, width, near):
        """An x in (low, high) nearest near where a vertical line of width from y1 to y2 meets no other shape."""
        space = self.SPACING[layer]
        blocked = []
        for _, box in self.shapes[layer]:
            if box[1] < max(y1, y2) + space and min(y1, y2) - space < box[3]:
                blocked.append((box[0] - space - width / 2, box[2] + space + width / 2))
        candidates = []
        for lo, hi in place.subtract((low + width / 2, high - width / 2), blocked):
            if hi - lo > 0:
                candidates.append(min(max(near, lo), hi))
        if not candidates:
            return None
        return place.snap(min(candidates, key=lambda x: abs(x - near)))
