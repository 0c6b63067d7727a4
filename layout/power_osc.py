# Power oscillator layout

import itertools
import json
import math
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import place  # noqa: E402

CELL = "power_osc"
PINS_BEFORE_CODE = ["VDD", "GND", "EN"]
PINS_AFTER_CODE = ["LP_P", "LP_N"]
TOPOLOGY = {
    "MN1": ("sg13_hv_nmos", {"d": "LP_P", "g": "LP_N", "s": "TAIL", "b": "GND"}),
    "MN2": ("sg13_hv_nmos", {"d": "LP_N", "g": "LP_P", "s": "TAIL", "b": "GND"}),
    "MP1": ("sg13_hv_pmos", {"d": "LP_P", "g": "LP_N", "s": "VDD", "b": "VDD"}),
    "MP2": ("sg13_hv_pmos", {"d": "LP_N", "g": "LP_P", "s": "VDD", "b": "VDD"}),
    "CT1": ("cap_cmim", {"plus": "LP_P", "minus": "LP_N"}),
    "CT2": ("cap_cmim", {"plus": "LP_N", "minus": "LP_P"}),
    "MK1": ("sg13_hv_nmos", {"d": "LP_N", "g": "EN", "s": "KICK", "b": "GND"}),
    "MK2": ("sg13_hv_nmos", {"d": "KICK", "g": "ENDB", "s": "GND", "b": "GND"}),
    "MKD1": ("sg13_hv_nmos", {"d": "LP_P", "g": "EN", "s": "KICKD", "b": "GND"}),
    "MKD2": ("sg13_hv_nmos", {"d": "KICKD", "g": "GND", "s": "GND", "b": "GND"}),
    "MKK": ("sg13_hv_nmos", {"d": "KICKD", "g": "E1", "s": "GND", "b": "GND"}),
    "MI1P": ("sg13_hv_pmos", {"d": "E1", "g": "EN", "s": "VDD", "b": "VDD"}),
    "MI1N": ("sg13_hv_nmos", {"d": "E1", "g": "EN", "s": "GND", "b": "GND"}),
    "MI2P": ("sg13_hv_pmos", {"d": "E2", "g": "E1", "s": "VDD", "b": "VDD"}),
    "MI2N": ("sg13_hv_nmos", {"d": "E2", "g": "E1", "s": "GND", "b": "GND"}),
    "MI3P": ("sg13_hv_pmos", {"d": "ENDB", "g": "E2", "s": "VDD", "b": "VDD"}),
    "MI3N": ("sg13_hv_nmos", {"d": "ENDB", "g": "E2", "s": "GND", "b": "GND"}),
    "CD1": ("cap_cmim", {"plus": "E1", "minus": "GND"}),
    "CD2": ("cap_cmim", {"plus": "E2", "minus": "GND"}),
}
STAGES = [("MI1P", "MI1N"), ("MI2P", "MI2N"), ("MI3P", "MI3N")]
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SLICE = re.compile(r"MEN(\d+)")
SLICE_MODEL = "sg13_hv_nmos"

# supply current of the running oscillator, mA
AVERAGE_MA = 25.0
PEAK_MA = 60.0

# floorplan, um; x is measured from the axis of symmetry
EN_HALF = 0.4
CENTER_GAP = 0.8
STACK_GAP = 0.3
STACK_WIDTH = 0.8
ROW_GAP_X = 0.5
MIN_SPAN = 25.0
MAX_SPAN = 30.0
MIN_FINGER = 2.0
RING_WIDTH = 0.5
RING_MARGIN_X = 1.0
BUS_SPLIT = 0.2
ROW_SEPARATION = 0.45
WELL_GAP = 1.4
TAP_HEIGHT = 0.4
TAP_PAD = 1.4
TAP_CLEAR = 0.85
TIE_WIDTH = 1.6
TM1_SPACE = 1.7
CROSS_CLEARANCE = 1.7
MIM_GAP = 2.0

# Keep wide metal 0.24 um apart, because lines over 0.39 um wide that run side by side for more than 1 um need it (Mn.e).
WIDE_SPACE = 0.24

# substrate taps beside the pair rows, um
ROW_TAP_GAP = 1.0

# kick row and delay chain, um
KICK_GAP = 1.0
CHAIN_GAP = 1.0
CHAIN_WELL_GAP = 1.3
CHAIN_PAD = 0.3
CHAIN_RAIL = 0.3

# keeper beside the dummy kick stack, um
KEEPER_RISER = 0.3
KEEPER_PAD = 0.3
KEEPER_TOP = 0.3
KEEPER_CLEAR = 0.3

# code and enable tracks under the ring, um
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
TRACK_CLEAR = 0.5
DROP_HALF = 0.2
DROP_WIDTH = 0.6
DROP_KEEPOUT = 0.3

# delay-chain loads, um
LOAD_CLEAR = 1.2
FEED_INNER = 1.0
FEED_HEIGHT = 2.0
PICKUP_HALF = 0.145


def fail(message):
    sys.stderr.write(f"power_osc: {message}\n")
    sys.exit(1)


def code_net(name):
    return "CODE" + SLICE.fullmatch(name).group(1)


def slice_names(path):
    """Footer slices MEN<k> named in a sizes file, in order of k."""

    # leave a broken file to the shared reader, which names the fault
    try:
        with open(path) as handle:
            names = {device["name"] for device in json.load(handle)["devices"]}
    except (OSError, ValueError, KeyError, TypeError):
        return []
    found = [name for name in names if isinstance(name, str) and SLICE.fullmatch(name)]
    return sorted(found, key=lambda name: int(SLICE.fullmatch(name).group(1)))


def read_sizes(path):
    slices = slice_names(path)
    topology = dict(TOPOLOGY)
    for name in slices:
        topology[name] = (SLICE_MODEL, {"d": "TAIL", "g": code_net(name), "s": "GND", "b": "GND"})
    ports = PINS_BEFORE_CODE + [code_net(name) for name in slices] + PINS_AFTER_CODE
    try:
        sizes = place.read_devices(path, CELL, ports, topology, PCELLS)
    except place.SizesError as error:
        fail(str(error))
    if not slices:
        fail(f"sizes file {path} has no footer slice MEN<k>")

    # check that the slices can share one footer row a half
    first = sizes[slices[0]]
    for name in slices[1:]:
        size = sizes[name]
        if (abs(size["w"] / size["ng"] - first["w"] / first["ng"]) > 0.001
                or place.snap(size["l"]) != place.snap(first["l"])):
            fail(f"{name} and {slices[0]} need equal finger widths and lengths to share the footer rows")

    # check what the floorplan needs
    for left, right in (("MN1", "MN2"), ("MP1", "MP2"), ("CT1", "CT2"), ("MKD1", "MK1"), ("MKD2", "MK2"),
                        ("CD1", "CD2")):
        if sizes[left] != sizes[right]:
            fail(f"{left} and {right} must have equal sizes to be drawn mirrored")
    for name in ["MN1", "MP1", "MK1", "MK2"] + slices:
        finger = sizes[name]["w"] / sizes[name]["ng"]
        if finger < MIN_FINGER:
            fail(f"{name} has {finger:.3f} um fingers; this floorplan needs at least {MIN_FINGER} um")

    # each inverter is one PMOS over one NMOS sharing a straight gate
    for pmos, nmos in STAGES:
        for name in (pmos, nmos):
            if sizes[name]["ng"] != 1 or sizes[name]["m"] != 1:
                fail(f"{name} must be a single finger (ng=1, m=1) for the delay chain, "
                     f"got ng={sizes[name]['ng']} m={sizes[name]['m']}")
        if place.snap(sizes[pmos]["l"]) != place.snap(sizes[nmos]["l"]):
            fail(f"{pmos} and {nmos} need equal lengths to share a gate, "
                 f"got {sizes[pmos]['l']} and {sizes[nmos]['l']} um")
        if place.snap(sizes[pmos]["l"]) / 2 - 0.07 < 0.15:
            fail(f"{pmos} is {sizes[pmos]['l']} um long; the delay chain's gate contacts need at least 0.44 um")
    keeper = sizes["MKK"]
    if keeper["ng"] != 1 or keeper["m"] != 1:
        fail(f"MKK must be a single finger (ng=1, m=1) to fit beside the dummy kick stack, "
             f"got ng={keeper['ng']} m={keeper['m']}")
    for name in ("CT1", "CD1"):
        cap = sizes[name]
        if min(cap["w"], cap["l"]) < 1.14 or cap["w"] * cap["l"] > 5625.0:
            fail(f"{name} unit {cap['w']} x {cap['l']} um is outside the kit's 1.14 um and 5625 um2 limits")
    if sizes["CD1"]["m"] != 1:
        fail(f"CD1 and CD2 must be single units (m=1) to fit beside the delay chain, got m={sizes['CD1']['m']}")
    return sizes


def share_slices(slices):
    """Halve every slice, largest first, giving an odd finger to the half that has fewer so far."""
    halves = ([], [])
    totals = [0, 0]
    for net, fingers in sorted(slices, key=lambda item: -item[1]):
        counts = [fingers // 2, fingers // 2]
        if fingers % 2:
            counts[0 if totals[0] <= totals[1] else 1] += 1
        for half, count in enumerate(counts):
            if count:
                halves[half].append((net, count))
                totals[half] += count
    return halves


def gate_bar(view, row, side, gates):
    """Contacted poly bar under some fingers of a row, with its Metal1 strap. Returns its ends and centre line."""
    center = row.gate_center(side)
    bar_low = center - place.MosRow.BAR_HEIGHT / 2
    bar_high = center + place.MosRow.BAR_HEIGHT / 2
    finger_low, finger_high = (row.y1, bar_low) if side == "top" else (bar_high, row.y0)
    for left, right in gates:
        view.rect("GatPoly", left, finger_low, right, finger_high)
    left, right = gates[0][0], gates[-1][1]
    view.rect("GatPoly", left, bar_low, right, bar_high)
    view.contacts(left + 0.07, bar_low + 0.07, right - 0.07, bar_high - 0.07)
    view.rect("Metal1", left, center - 0.13, right, center + 0.13)
    return left, right, center


class Device:
    """One device of a half; a (left, right) gate pair names a dummy and its live twin."""

    def __init__(self, name, size, source, drain, gate, average_ma=0.0, model=None):
        self.name = name
        self.kind = PCELLS[model or TOPOLOGY[name][0]]
        self.fingers = size["ng"] * size["m"]
        self.finger_width = size["w"] / size["ng"]
        self.length = place.snap(size["l"])
        self.pitch = 0.38 + self.length
        self.nets = {"S": source, "D": drain}
        self.gates = (gate, gate) if isinstance(gate, str) else tuple(gate)
        self.average_ma = average_ma

    def row_length(self, fingers):
        return fingers * self.pitch + 0.30

    def split(self, span, fingers=None):
        fingers = self.fingers if fingers is None else fingers
        per_row = max(1, int((span - 0.30) // self.pitch))
        return place.spread(fingers, max(1, math.ceil(fingers / per_row)))


def reach(role):
    return place.MosRow.reach(role == "S")


class Floorplan:
    """Left half of the cell in view coordinates (x < 0); the right half is its mirror image."""

    def __init__(self, sizes):
        self.cap = sizes["CT1"]
        self.load = sizes["CD1"]

        # split the footer slices over the halves and draw them as one device a half
        slices = [(code_net(name), size["ng"] * size["m"], size) for name, size in sizes.items()
                  if SLICE.fullmatch(name)]
        self.codes = sorted((net for net, _, _ in slices), key=lambda net: int(net[4:]))
        self.segments = share_slices([(net, fingers) for net, fingers, _ in slices])
        finger_width = slices[0][2]["w"] / slices[0][2]["ng"]
        fingers = sum(fingers for _, fingers, _ in slices)
        footer_size = {"w": finger_width * fingers, "l": slices[0][2]["l"], "ng": fingers, "m": 1}
        self.devices = {
            "MP": Device("MP1", sizes["MP1"], "VDD", "LPD", "LPG", AVERAGE_MA / 2),
            "MN": Device("MN1", sizes["MN1"], "TAIL", "LPD", "LPG", AVERAGE_MA / 2),
            "MEN": Device("MEN", footer_size, "GND", "TAIL", "CODE", model=SLICE_MODEL),
            "MK1": Device("MK1", sizes["MK1"], "KICK", "LPD", "EN"),
            "MK2": Device("MK2", sizes["MK2"], "GND", "KICK", ("GND", "ENDB")),
        }
        self.stages = [
            (Device(pmos, sizes[pmos], "VDD", "OUT", "IN"), Device(nmos, sizes[nmos], "GND", "OUT", "IN"))
            for pmos, nmos in STAGES
        ]
        self.keeper = Device("MKK", sizes["MKK"], "GND", "KICKD", "E1")
        self.report = []
        self.plan_x()
        self.plan_rows()
        self.plan_tracks()
        self.plan_y()
        self.plan_buses()
        self.plan_chain()
        self.plan_loads()
        self.plan_keeper()
        self.plan_tank()

    def plan_x(self):
        self.line_width = max(3.0, place.width_for(AVERAGE_MA / 2, "Metal4") / 2)
        self.center_inner = CENTER_GAP
        self.center_outer = self.center_inner + max(self.line_width, 4.0)
        self.stack_inner = self.center_outer + STACK_GAP
        self.stack_outer = self.stack_inner + STACK_WIDTH
        self.row_inner = self.stack_outer + ROW_GAP_X
        self.plate_inner = self.center_outer - 0.5
        self.stripe_height = place.width_for(PEAK_MA, "TopMetal1")

        # Keep the drain line a TopMetal1 space clear of the MIM edge, because some unit sizes get a flush top plate.
        self.edge_for_caps = self.plate_inner + 0.6 + self.cap["w"] + TM1_SPACE
        self.span = min(max(self.edge_for_caps - 0.5 - self.row_inner, MIN_SPAN), MAX_SPAN)

    def plan_rows(self):
        devices = self.devices
        footer = devices["MEN"]
        counts = [sum(count for _, count in segments) for segments in self.segments]
        if len(footer.split(self.span, max(counts))) > 1:
            fail(f"the footer slices need {max(counts)} fingers a half, more than one row of {self.span:.1f} um holds")
        self.plan = place.plan_rows([
            (footer, [counts[0]]), (devices["MN"], devices["MN"].split(self.span)),
            (devices["MP"], devices["MP"].split(self.span)),
        ])
        for row in self.plan:
            if row["device"] is footer:
                row["fingers_by_half"] = counts
            else:
                row["fingers_by_half"] = [row["fingers"], row["fingers"]]
            row["length"] = row["device"].row_length(max(row["fingers_by_half"]))
        for half, segments in zip(("left", "right"), self.segments):
            listed = ", ".join(f"{net} {count}" for net, count in segments)
            self.report.append(f"footer fingers on the {half}, from the axis out: {listed}")

        # put the kick stack in one row under the footer, MK2 beside the axis and MK1 outside it
        self.kick = [devices["MK2"], devices["MK1"]]
        self.kick_lengths = [device.row_length(device.fingers) for device in self.kick]
        kick_length = sum(self.kick_lengths) + KICK_GAP
        self.report.append(f"kick stack in one row of {kick_length:.2f} um a half")

        # size the ring and the outer lines from the longest row
        self.pmos = [row for row in self.plan if row["device"].kind == "pmosHV"]
        self.longest = max([row["length"] for row in self.plan] + [kick_length])
        self.longest_p = max(row["length"] for row in self.pmos)
        self.edge_inner = max(self.edge_for_caps, self.row_inner + self.longest + 0.5)
        self.edge_outer = self.edge_inner + self.line_width
        self.ring_inner_x = self.row_inner + self.longest + RING_MARGIN_X
        self.ring_outer_x = self.ring_inner_x + RING_WIDTH
        self.half_width = max(self.edge_outer, self.ring_outer_x)

    def plan_tracks(self):
        """Code tracks under the ring in slice order, with the EN track nearest the ring."""
        self.tracks = {}
        for index, net in enumerate(self.codes + ["EN"]):
            low = place.snap(index * TRACK_PITCH)
            self.tracks[net] = (low, low + TRACK_WIDTH)
        self.ring_bottom = place.snap(self.tracks["EN"][1] + TRACK_CLEAR)
        self.columns = {net: [] for net in self.tracks}
        self.report.append(f"{', '.join(self.tracks)} tracks of Metal3 at a {TRACK_PITCH} um pitch under the ring, "
                           f"which starts at y {self.ring_bottom:.2f}")

    def plan_y(self):
        self.ring_inner_low = self.ring_bottom + RING_WIDTH
        widths = [device.finger_width for device in self.kick]
        self.kick_y0 = place.snap(self.ring_inner_low + max(0.8, reach("S") + 0.3))
        self.kick_y1 = place.snap(self.kick_y0 + max(widths))
        kick_mid = place.snap(self.kick_y0 + min(widths) / 2)
        self.kick_low = (self.kick_y0, kick_mid - BUS_SPLIT)
        self.kick_high = (kick_mid + BUS_SPLIT, self.kick_y1)
        if self.plan[0]["device"].name != "MEN" or self.plan[0]["bottom"] != "S":
            fail("the footer must be the first row with its gate bars at the bottom, to drop them past the kick row")
        y = self.kick_y1 + reach("D") + reach("S") + ROW_SEPARATION
        for index, row in enumerate(self.plan):
            row["tap_below"] = False
            if index > 0:
                lower = self.plan[index - 1]
                gap = reach(lower["top"]) + reach(row["bottom"]) + ROW_SEPARATION
                if lower["device"].kind != row["device"].kind:
                    gap = max(gap, WELL_GAP)

                # share each pair of PMOS sources with an n-tap strip
                if lower["device"] is row["device"] and row["device"].kind == "pmosHV" and row["bottom"] == "S":
                    row["tap_below"] = True
                    gap = max(gap, 2 * TAP_CLEAR + TAP_HEIGHT)
                y = lower["y1"] + gap

                # raise the first pair row until the delay loads' feeds fit under its gate stub
                if index == 1 and row["bottom"] == "S":
                    ground_top = self.ground_stripes([(lower["y0"], lower["mid"] - BUS_SPLIT)])[-1][1]
                    feed_top = self.feed_low(ground_top, lower["y1"]) + FEED_HEIGHT
                    y = max(y, feed_top + WIDE_SPACE + reach("S"))
            row["y0"] = place.snap(y)
            row["y1"] = place.snap(y + row["device"].finger_width)
            row["mid"] = place.snap((row["y0"] + row["y1"]) / 2)

        top = self.plan[-1]
        self.tap_low = place.snap(top["y1"] + reach(top["top"]) + ROW_SEPARATION)
        self.tap_high = self.tap_low + TAP_HEIGHT
        self.well_high = self.tap_high + 0.62
        self.ring_inner_high = self.well_high + 0.3
        self.ring_top = self.ring_inner_high + RING_WIDTH

    def plan_buses(self):
        # merge the facing halves of neighbouring rows when their nets agree
        buses = place.plan_buses(self.plan, BUS_SPLIT)
        self.buses = buses

        # tie TAIL buses that do not merge with Metal4 columns
        self.tails = [bus for bus in buses if bus["net"] == "TAIL"]
        self.tie_span = (min(bus["y0"] for bus in self.tails), max(bus["y1"] for bus in self.tails))
        self.ties = []
        if len(self.tails) > 1:
            shortest = min(
                row["device"].row_length(min(row["fingers_by_half"]))
                for bus in self.tails for row in bus["rows"]
            )
            columns = math.ceil(place.width_for(AVERAGE_MA / 2, "Metal4") / TIE_WIDTH)
            step = (shortest - 2.0 - TIE_WIDTH) / max(1, columns - 1)
            for index in range(columns):
                start = place.snap(self.row_inner + 1.0 + index * step)
                self.ties.append((start, start + TIE_WIDTH))
            self.report.append(f"{len(self.tails)} TAIL buses a half, tied by {columns} Metal4 columns "
                               f"of {TIE_WIDTH} um")

        # grow supply buses into TopMetal1 stripes that carry the peak current
        supply = [(bus["y0"], bus["y1"]) for bus in buses if bus["net"] == "VDD"]
        self.supply = self.stripes(supply + [(self.tap_low, self.tap_low + TAP_PAD)])
        self.ground = self.ground_stripes([(bus["y0"], bus["y1"]) for bus in buses if bus["net"] == "GND"])
        if self.supply[0][0] - self.ground[-1][1] < TM1_SPACE:
            fail("the VDD and GND stripes overlap; the NMOS rows are too short for this floorplan")

    def plan_chain(self):
        """Inverters on the axis, NMOS under the lower well edge and PMOS beside the first PMOS row."""
        self.chain_halves = [pmos.row_length(1) / 2 for pmos, _ in self.stages]
        first, middle, last = self.chain_halves
        self.chain_x = [-place.snap(first + CHAIN_GAP + middle), 0.0, place.snap(middle + CHAIN_GAP + last)]
        self.chain_pmos_low = self.pmos[0]["y0"]
        self.chain_pmos_top = self.chain_pmos_low + max(pmos.finger_width for pmos, _ in self.stages)
        self.chain_gate_y = place.snap(self.chain_pmos_low - CHAIN_WELL_GAP / 2)
        self.chain_nmos_top = place.snap(self.chain_pmos_low - CHAIN_WELL_GAP)
        nmos_low = self.chain_nmos_top - max(nmos.finger_width for _, nmos in self.stages)
        self.chain_rail = (place.snap(nmos_low - 0.3 - CHAIN_RAIL), place.snap(nmos_low - 0.3))

        # take EN in over the NMOS, below the ENDB stack on the gate contact line
        narrowest = min(nmos.finger_width for _, nmos in self.stages)
        self.chain_in_y = place.snap(min(self.chain_nmos_top - narrowest / 2, self.chain_gate_y - 0.85))

        # bridge the two halves' VDD buses over the first PMOS row, clear of its gate pads
        row = self.pmos[0]
        low, high = row["own"]["S"]
        self.chain_supply = (low + 0.1, high) if row["bottom"] == "S" else (low, high - 0.1)

        if self.chain_pmos_top + 0.6 > self.tap_low:
            fail("the delay chain's PMOS reach the top n-tap; the PMOS rows are too short for it")
        crossing = next(row["own"]["D"] for row in self.plan if row["device"].name == "MEN")
        if self.chain_in_y - CHAIN_PAD - crossing[1] < 0.3:
            fail("the delay chain reaches down to the TAIL crossing; the NMOS rows are too short for it")

    def plan_loads(self):
        """CD1 and CD2 mirrored beside the gate lines, between the top GND stripe and the first VDD stripe."""
        load = self.load
        ground_top = self.ground[-1][1]
        crossing = next(row["own"]["D"] for row in self.plan if row["device"].name == "MEN")
        self.load_y = self.feed_low(ground_top, crossing[1])
        self.load_x = -(self.center_outer + LOAD_CLEAR + load["w"])
        if self.load_y + load["l"] + TM1_SPACE > self.supply[0][0]:
            fail(f"CD1 is {load['l']} um long; only {self.supply[0][0] - ground_top - 2 * TM1_SPACE:.2f} um "
                 f"of TopMetal1 is free between the GND and VDD stripes beside the delay chain")

        # tie each bottom plate to the top GND stripe with a TopVia1 row above that stripe's stacks
        self.tie = (place.snap(ground_top - 3 * 0.42), ground_top)
        self.load_metal5 = (self.tie[0], self.load_y + load["l"] + 0.6)
        for bus in self.buses:
            if bus["y1"] <= self.load_metal5[0] - 0.3 or bus["y0"] >= self.load_metal5[1] + 0.3:
                continue
            if bus["net"] == "VDD" or (bus["net"] == "GND" and bus["y1"] > ground_top - 2 * 0.42):
                fail(f"the {bus['net']} bus at y {bus['y0']:.2f} um meets the CD1 bottom plate or its GND tie")

        # feed each top plate from a stack under the TopMetal1 band, clear of the gate lines
        self.feed = (-(self.center_outer - 0.4), self.load_y, -FEED_INNER, self.load_y + FEED_HEIGHT)
        self.pickup_y = [
            place.snap(self.chain_nmos_top - nmos.finger_width + 0.3) for _, nmos in self.stages[:2]
        ]
        if max(self.pickup_y) + PICKUP_HALF + 0.21 > self.chain_in_y - CHAIN_PAD:
            fail("the delay chain's NMOS are too narrow to pick up E1 and E2 below the EN feed")
        if self.feed[3] + WIDE_SPACE > min(self.pickup_y) - PICKUP_HALF:
            fail("the delay chain sits too low to feed CD1 and CD2 from below")
        self.report.append(f"delay loads {load['w']} x {load['l']} um at x {self.load_x:.2f} to "
                           f"{self.load_x + load['w']:.2f} um and mirrored, y {self.load_y:.2f} to "
                           f"{self.load_y + load['l']:.2f} um")

    def plan_keeper(self):
        """MKK level with the top of the dummy kick row, between its gate stack and the axis, under the CD1 feed."""
        keeper = self.keeper
        half = keeper.row_length(1) / 2
        self.keeper_gate = place.snap(self.feed[0] + KEEPER_RISER)
        self.keeper_y0 = place.snap(self.kick_y1 - keeper.finger_width)
        left, right = self.keeper_gate - half, self.keeper_gate + half

        # check the height under the top of the kick row
        room = self.kick_y1 - self.ring_inner_low - KEEPER_CLEAR - place.MosRow.POLY_EXTENSION
        if keeper.finger_width > room:
            fail(f"MKK is {keeper.finger_width} um wide, more than the {room:.2f} um between the guard ring "
                 f"and the top of the kick row")

        # Stop the drain stack short of the Activ top, because the gate pad above it is on Metal2 too.
        self.keeper_drain = (max(self.keeper_y0, self.kick_high[0]), place.snap(self.kick_y1 - KEEPER_TOP))
        if self.keeper_drain[1] - self.keeper_drain[0] < 0.4:
            fail(f"MKK is {keeper.finger_width} um wide, too narrow to reach the KICKD bus of the kick row")

        # check the room beside the axis and under the feed
        if left < -self.stack_inner + KEEPER_CLEAR or right > -(0.35 + KEEPER_CLEAR):
            fail(f"MKK spans x {left:.2f} to {right:.2f} um, outside the room between the kick gate stack "
                 f"and the axis tap")
        if self.keeper_gate + KEEPER_RISER / 2 > self.feed[2]:
            fail(f"the E1 riser of MKK at x {self.keeper_gate:.2f} um misses the CD1 feed stack")
        self.report.append(f"keeper MKK at x {left:.2f} to {right:.2f} um, y {self.keeper_y0:.2f} to "
                           f"{self.kick_y1:.2f} um, gated from the CD1 feed")

    def feed_low(self, ground_top, crossing_top):
        """Lowest edge of the load feeds, a TopMetal1 space over the GND stripe and clear of the TAIL crossing."""
        return place.snap(max(ground_top + TM1_SPACE, crossing_top + WIDE_SPACE))

    def stripes(self, intervals):
        return place.merge_stripes(intervals, self.stripe_height, TM1_SPACE)

    def ground_stripes(self, buses):
        """GND stripes over the kick row and the GND buses."""
        stripes = self.stripes(buses + [(self.ring_bottom, self.kick_low[1])])

        # Lift the top stripe two TopVia1 pitches above its bus, because CD1 and CD2 tie their bottom plates along
        # its upper edge and the bus stacks under it carry TopVia1 too.
        low, high = stripes[-1]
        under = [top for _, top in buses if low <= top <= high]
        if under:
            stripes[-1] = (low, max(high, place.snap(max(under) + 2 * 0.42)))
        return stripes

    def plan_tank(self):
        cap = self.cap
        self.cross_height = place.snap((cap["l"] - 0.4 - TM1_SPACE) / 2 - place.GRID)
        if self.cross_height < 1.64:
            fail(f"cap_cmim units {cap['l']} um long leave no room for the tank cross straps")
        block_top = max(self.ring_top, self.supply[-1][1])
        self.cap_low = place.snap(max(block_top + TM1_SPACE - 0.5, self.tap_low + TAP_PAD + 0.6))
        self.cap_top = place.snap(self.cap_low + 1.2 + cap["m"] * cap["l"] + (cap["m"] - 1) * MIM_GAP)

    def draw(self, canvas):
        self.cuts = {"VDD": {}, "GND": {}, "kick": {}}
        left = self.draw_half(canvas, 0, "LP_P", True)
        right = self.draw_half(canvas.mirrored(), 1, "LP_N", False)
        self.draw_common(canvas, left, right)
        self.draw_chain(canvas)
        self.draw_keeper(canvas)
        pads = [pad for stubs in (left, right) for pad in itertools.chain(*stubs.values())]
        self.draw_load(canvas, "CD1", pads)
        self.draw_load(canvas.mirrored(), "CD2", pads)
        for net in ("VDD", "GND"):
            cuts = self.cuts[net]
            counts = ", ".join(f"{count} {cut}" for cut, count in sorted(cuts.items()))
            self.report.append(f"{net} stacks carry {place.capacity(cuts):.0f} mA average ({counts})")
        counts = ", ".join(f"{count} {cut}" for cut, count in sorted(self.cuts["kick"].items()))
        self.report.append(f"kick row GND stacks, apart from the above: {counts}")
        stripe_ma = self.stripe_height * place.CURRENT["TopMetal1"]
        self.report.append(f"VDD and GND stripes {self.stripe_height} um of TopMetal1, {stripe_ma:.0f} mA")
        self.report.append(f"drain lines {self.line_width} um of Metal4 and Metal5, "
                           f"{2 * self.line_width * place.CURRENT['Metal4']:.1f} mA")

    def add_cuts(self, net, cuts):
        for cut, count in cuts.items():
            self.cuts[net][cut] = self.cuts[net].get(cut, 0) + count

    def draw_half(self, view, half, drain_net, upper):
        keepouts = [(-hi - 0.3, -lo + 0.3) for lo, hi in self.ties]
        stubs = {"LPG": [], "ENDB": [], "GND": []}
        drops = []
        row_taps = 0
        totals = {}
        for row in self.plan:
            totals[row["device"].name] = totals.get(row["device"].name, 0) + row["fingers_by_half"][half]

        # place rows, strap them and bring each gate to its line
        for row in self.plan:
            device = row["device"]
            fingers = row["fingers_by_half"][half]
            if fingers == 0:
                continue
            length = device.row_length(fingers)
            placed = place.MosRow(view, device.kind, fingers, device.finger_width, device.length,
                                  -(self.row_inner + length), row["y0"])
            if abs(placed.length - length) > 0.011 or abs(placed.pitch - device.pitch) > 0.006:
                fail(f"{device.kind} PCell drew a {placed.length:.3f} um row where {length:.3f} um was planned")
            placed.strap(view, row["own"], min(0.44, placed.pitch - 0.3))
            if device is self.devices["MN"] and self.draw_row_tap(view, row, -(self.row_inner + length)):
                row_taps += 1
            if device is self.devices["MEN"]:
                drops += self.draw_footer(view, half, placed)
                continue
            gate_side = "bottom" if row["bottom"] == "S" else "top"
            gate = device.gates[half]
            pad = placed.gate(view, gate_side, (-self.stack_outer, -self.stack_inner))
            view.rect("Metal4", -self.stack_inner - 0.01, pad[0], -self.center_inner, pad[1])
            stubs[gate].append(pad)

        if half == 0:
            self.report.append(f"substrate taps from the ring to {row_taps} pair rows a half")

        # draw the kick row clear of the code drops
        self.draw_kick(view, half, stubs, [(x0 - DROP_KEEPOUT, x1 + DROP_KEEPOUT) for x0, x1 in drops])

        # add n-taps between PMOS sources and pSD across PMOS drain gaps
        for lower, row in zip(self.plan, self.plan[1:]):
            if row["device"].kind != "pmosHV" or lower["device"] is not row["device"]:
                continue
            x_outer = -(self.row_inner + max(lower["length"], row["length"]))
            if row["tap_below"]:
                tap_y = lower["y1"] + TAP_CLEAR
                place.tap_strip(view, x_outer, tap_y, -self.row_inner, tap_y + TAP_HEIGHT)
                view.vias("Metal1", x_outer, tap_y, -self.row_inner, tap_y + TAP_HEIGHT)
                view.rect("Metal2", x_outer, tap_y, -self.row_inner, tap_y + TAP_HEIGHT)
                view.vias("Metal2", x_outer, tap_y, -self.row_inner, tap_y + TAP_HEIGHT)
            else:
                view.rect("pSD", x_outer - 0.18, lower["y1"], -self.row_inner + 0.18, row["y0"])

        # draw buses
        lowest_drain = self.kick_low[0]
        for bus in self.buses:
            members = [row for row in bus["rows"] if row["fingers_by_half"][half] > 0]
            if not members:
                continue
            longest = max(row["device"].row_length(row["fingers_by_half"][half]) for row in members)
            x_outer = -(self.row_inner + longest)
            x_inner = -self.row_inner
            y0, y1 = bus["y0"], bus["y1"]
            crossed = self.ties and y0 < self.tie_span[1] + 0.3 and y1 > self.tie_span[0] - 0.3
            clear = keepouts if crossed else []
            if bus["net"] == "LPD":
                lowest_drain = min(lowest_drain, y0)
                current = sum(
                    row["device"].average_ma * row["fingers_by_half"][half] / totals[row["device"].name]
                    for row in members
                )
                layers = min(3, max(1, math.ceil(current / (place.CURRENT["Metal3"] * (y1 - y0)))))
                metals = place.METALS[2:2 + layers]
                low, high = self.load_metal5
                if "Metal5" in metals and y0 < high + WIDE_SPACE and y1 > low - WIDE_SPACE:
                    fail(f"the drain bus at y {y0:.2f} um needs Metal5 where CD1 and CD2 have their bottom plates")
                view.rect("Metal3", -self.edge_outer, y0, x_inner, y1)
                view.vias("Metal3", -self.edge_outer, y0, -self.edge_inner, y1)

                # stop the bus stack short of the drain line, which has its own Via4 array
                for lo, hi in place.subtract((-self.edge_inner + 0.3, x_inner), clear):
                    view.stack("Metal3", metals[-1], lo, y0, hi, y1)
                for metal in metals[1:]:
                    view.rect(metal, -self.edge_outer, y0, -self.edge_inner + 0.3, y1)
                if half == 0:
                    self.report.append(f"drain bus at y {y0:.2f}: {y1 - y0:.2f} um, {current:.1f} mA average, "
                                       f"{'+'.join(metals)} for {layers * (y1 - y0) * place.CURRENT['Metal3']:.1f} mA")
            elif bus["net"] in ("VDD", "GND"):
                view.rect("Metal3", x_outer, y0, x_inner, y1)
                cuts = view.stacks("Metal3", "TopMetal1", x_outer, y0, x_inner, y1, keepouts=clear)
                if not cuts:
                    fail(f"the {bus['net']} bus at y {y0:.2f} um has no room for a stack between the TAIL ties")
                self.add_cuts(bus["net"], cuts)
            else:
                view.rect("Metal3", x_outer, y0, x_inner, y1)

        # tie TAIL buses
        if self.ties:
            tie_low, tie_high = self.tie_span
            for lo, hi in self.ties:
                view.rect("Metal4", -hi, tie_low, -lo, tie_high)
                for bus in self.tails:
                    view.vias("Metal3", -hi, bus["y0"], -lo, bus["y1"])

        # run the drain line at the outer edge and the gate line near the axis
        cap_top = self.cap_top
        for metal in ("Metal4", "Metal5"):
            view.rect(metal, -self.edge_outer, lowest_drain, -self.edge_inner, cap_top)
        view.vias("Metal4", -self.edge_outer, lowest_drain, -self.edge_inner, cap_top)
        view.rect("TopMetal1", -self.edge_outer, self.cap_low + 0.8, -self.edge_inner, cap_top)
        view.vias("Metal5", -self.edge_outer, self.cap_low + 0.8, -self.edge_inner, cap_top)
        gate_low = min(pad[0] for pad in stubs["LPG"])
        for metal in ("Metal4", "Metal5"):
            view.rect(metal, -self.center_outer, gate_low, -self.center_inner, cap_top)
        view.vias("Metal4", -self.center_outer, gate_low, -self.center_inner, cap_top)

        # place tank units: top plate out to the drain line and across to the other half's gate line
        cap = self.cap
        for unit_index in range(cap["m"]):
            mim_y = self.cap_low + 0.6 + unit_index * (cap["l"] + MIM_GAP)
            unit = place.MimUnit(view, cap["w"], cap["l"], -(self.plate_inner + 0.6 + cap["w"]), mim_y)
            view.rect("TopMetal1", -self.edge_outer, mim_y + 0.2, unit.top[0] + 1.0, mim_y + cap["l"] - 0.2)
            if upper:
                cross_low, cross_high = mim_y + cap["l"] - 0.2 - self.cross_height, mim_y + cap["l"] - 0.2
            else:
                cross_low, cross_high = mim_y + 0.2, mim_y + 0.2 + self.cross_height
            cross_end = -unit.top[2] - CROSS_CLEARANCE
            view.rect("TopMetal1", unit.top[2] - 1.0, cross_low, cross_end, cross_high)
            view.vias("Metal5", self.center_inner, cross_low, cross_end, cross_high)

        view.label("TopMetal1", drain_net, -self.edge_outer, cap_top - 2.0, -self.edge_inner, cap_top)
        return stubs

    def draw_row_tap(self, view, row, row_outer):
        """Substrate tap from the guard ring in to the outer end of a pair row, at the row's middle."""
        ring = -self.ring_inner_x
        end = row_outer - ROW_TAP_GAP
        low, high = row["mid"] - TAP_HEIGHT / 2, row["mid"] + TAP_HEIGHT / 2
        if end - ring < 1.0:
            return False

        # Join the ring without contacts for the first 0.3 um, because the ring's own contacts sit beside it.
        for layer in ("Activ", "Metal1"):
            view.rect(layer, ring, low, ring + 0.3, high)
        view.rect("pSD", ring, low - 0.1, ring + 0.3, high + 0.1)
        place.tap_strip(view, ring + 0.3, low, end, high, p_type=True)
        return True

    def draw_load(self, view, name, pads):
        """One delay load: top plate fed from the stack under it, bottom plate tied down to the GND stripe."""
        low, high = self.feed[1], self.feed[3]
        for pad in pads:
            if pad[0] < high + WIDE_SPACE and pad[1] > low - WIDE_SPACE:
                fail(f"a gate stub at y {pad[0]:.2f} um crosses the {name} feed stack")

        load = self.load
        unit = place.MimUnit(view, load["w"], load["l"], self.load_x, self.load_y)
        if abs(unit.bottom[1] - (self.load_y - 0.6)) > 0.006 or abs(unit.bottom[3] - self.load_metal5[1]) > 0.006:
            fail(f"cmim PCell drew the {name} bottom plate off the planned edges")

        # run the feed from Metal2 up to the top plate
        view.stack("Metal2", "TopMetal1", *self.feed)
        view.rect("TopMetal1", unit.top[2] - 1.0, low, self.feed[2], high)

        # extend the bottom plate down over the GND stripe
        view.rect("Metal5", unit.bottom[0], self.tie[0], unit.bottom[2], unit.bottom[1] + 0.01)
        view.vias("Metal5", unit.bottom[0], self.tie[0], unit.bottom[2], self.tie[1])

    def draw_footer(self, view, half, row):
        """One gate bar a slice under the footer row, largest slice nearest the axis, each dropped to its track."""
        drops = []
        end = len(row.gates)
        for net, count in self.segments[half]:
            left, right, center = gate_bar(view, row, "bottom", row.gates[end - count:end])
            end -= count
            middle = (left + right) / 2
            width = min(DROP_WIDTH, right - left)
            drops.append(self.drop(view, net, middle - width / 2, middle + width / 2, center))
        return drops

    def drop(self, view, net, x0, x1, center):
        """Via pads from a Metal1 gate bar up to Metal4, and a Metal4 column down onto the net's track."""
        low, high = self.tracks[net]
        view.stack("Metal1", "Metal4", x0, center - DROP_HALF, x1, center + DROP_HALF)
        view.rect("Metal4", x0, low, x1, center)
        view.vias("Metal3", x0, low, x1, high)
        sign = -1 if view.flip else 1
        self.columns[net] += [sign * x0, sign * x1]
        return x0, x1

    def draw_kick(self, view, half, stubs, keepouts):
        """Kick stack, or its dummy, in one row with KICK on top and GND and the drain below."""
        inner = self.kick[0]
        x = -self.row_inner
        placed = []
        for device, length in zip(self.kick, self.kick_lengths):
            row = place.MosRow(view, device.kind, device.fingers, device.finger_width, device.length,
                               x - length, self.kick_y0)
            if abs(row.length - length) > 0.011 or abs(row.pitch - device.pitch) > 0.006:
                fail(f"{device.kind} PCell drew a {row.length:.3f} um row where {length:.3f} um was planned")
            placed.append(row)
            x -= length + KICK_GAP
        low, high = self.kick_low, self.kick_high
        placed[0].strap(view, {"S": low, "D": high}, min(0.44, placed[0].pitch - 0.3))
        placed[1].strap(view, {"D": low, "S": high}, min(0.44, placed[1].pitch - 0.3))

        # gate MK2 from the stack column, with ENDB on Metal5 to the axis and a dummy gate bridged to the GND bus
        gate = inner.gates[half]
        pad = placed[0].gate(view, "bottom", (-self.stack_outer, -self.stack_inner),
                             metal="Metal5" if gate == "ENDB" else "Metal4")
        if gate == "ENDB":
            view.rect("Metal5", -self.stack_inner - 0.01, pad[0], 0.0, pad[1])
        else:
            view.rect("Metal3", -self.row_inner - 0.01, pad[0], -self.stack_inner, pad[1])
        stubs[gate].append(pad)

        # gate MK1 from its own bar, dropped at the outer end onto the EN track
        left, right, center = gate_bar(view, placed[1], "bottom", placed[1].gates)
        self.drop(view, "EN", left, left + DROP_WIDTH, center)

        # draw the GND, drain and KICK buses
        view.rect("Metal3", placed[0].x0, self.ring_bottom, -self.row_inner, low[1])
        self.add_cuts("kick", view.stacks("Metal3", "TopMetal1", placed[0].x0, self.ring_bottom, -self.row_inner,
                                          low[1], keepouts=keepouts))
        view.rect("Metal3", -self.edge_outer, low[0], placed[1].x1, low[1])
        view.vias("Metal3", -self.edge_outer, low[0], -self.edge_inner, low[1])
        view.rect("Metal3", placed[1].x0, high[0], -self.row_inner, high[1])

    def draw_keeper(self, view):
        """MKK with KICKD on its outer strip, GND on its inner strip and E1 on a gate bar above."""
        keeper = self.keeper
        half = keeper.row_length(1) / 2
        gate = self.keeper_gate
        row = place.MosRow(view, keeper.kind, 1, keeper.finger_width, keeper.length, gate - half, self.keeper_y0)
        center = sum(row.gates[0]) / 2
        if abs(center - gate) > 0.006 or len(row.strips) != 2:
            fail(f"{keeper.kind} PCell put the MKK gate at x {center:.3f} um, not {gate:.3f} um")
        drain, source = row.strips

        # take the drain up to the KICKD bus of the dummy stack
        low, high = self.keeper_drain
        view.stack("Metal1", "Metal3", drain - 0.15, low, drain + 0.15, high)
        view.rect("Metal3", -self.row_inner - 0.01, self.kick_high[0], drain + 0.15, self.kick_high[1])

        # tie the source down to the guard ring
        view.rect("Metal1", source - place.MosRow.STRAP_M1 / 2, self.ring_bottom,
                  source + place.MosRow.STRAP_M1 / 2, row.y1)

        # bring E1 down from the CD1 feed to the gate bar
        pad = row.gate(view, "top", (gate - KEEPER_PAD, gate + KEEPER_PAD), metal="Metal2")
        view.rect("Metal2", gate - KEEPER_RISER / 2, pad[0], gate + KEEPER_RISER / 2, self.feed[1] + KEEPER_RISER)

    def draw_common(self, canvas, left, right):
        gate_pads = left["LPG"] + right["LPG"]
        if min(pad[0] for pad in gate_pads) - max(pad[1] for pad in right["ENDB"]) < 0.3:
            fail("the ENDB and tank gate stubs collide")

        # run the enable column from the cell edge up to the delay chain
        canvas.rect("Metal4", -EN_HALF, 0.0, EN_HALF, self.chain_in_y + CHAIN_PAD)
        canvas.label("Metal4", "EN", -EN_HALF, 0.0, EN_HALF, 0.8)

        # join both kick gates to the enable column on the EN track
        low, high = self.tracks["EN"]
        canvas.rect("Metal3", min(self.columns["EN"]), low, max(self.columns["EN"]), high)
        canvas.vias("Metal3", -EN_HALF, low, EN_HALF, high)

        # run the code tracks edge to edge and pin them at the left edge
        for net in self.codes:
            low, high = self.tracks[net]
            canvas.rect("Metal3", -self.half_width, low, self.half_width, high)
            canvas.label("Metal3", net, -self.half_width, low, -self.half_width + 2.0, high)

        # run ENDB back down over it to the kick stack
        canvas.rect("Metal5", -EN_HALF, min(pad[0] for pad in right["ENDB"]), EN_HALF, self.chain_gate_y + CHAIN_PAD)

        # join TAIL across the axis over the drain half of the footer row
        crossing = next(row["own"]["D"] for row in self.plan if row["device"].name == "MEN")
        canvas.rect("Metal3", -self.row_inner, crossing[0], self.row_inner, crossing[1])

        # draw the well and the thick oxide
        well_x = self.row_inner + self.longest_p + 0.62
        canvas.rect("NWell", -well_x, self.pmos[0]["y0"] - 0.62, well_x, self.well_high)
        oxide_x = self.ring_inner_x - 0.27
        canvas.rect("ThickGateOx", -oxide_x, self.ring_inner_low + 0.27, oxide_x, self.ring_inner_high - 0.27)

        # tie the well to VDD above the PMOS rows
        tap_x = self.row_inner + self.longest_p
        low, high = self.tap_low, self.tap_high
        place.tap_strip(canvas, -tap_x, low, tap_x, high)
        canvas.vias("Metal1", -tap_x, low, tap_x, high)
        canvas.rect("Metal2", -tap_x, low, tap_x, high)
        canvas.vias("Metal2", -tap_x, low, tap_x, high)
        canvas.rect("Metal3", -tap_x, low, tap_x, low + TAP_PAD)
        lines = [(-self.center_outer - 0.3, self.center_outer + 0.3)]
        self.add_cuts("VDD", canvas.stacks("Metal3", "TopMetal1", -tap_x, low, tap_x, low + TAP_PAD, keepouts=lines))

        # draw the guard ring, tied to GND
        place.guard_ring(canvas, -self.ring_outer_x, self.ring_bottom, self.ring_outer_x, self.ring_top, RING_WIDTH)

        # add a substrate tap up the axis for the inner NMOS ends and the delay chain's ground rail
        spine_top = self.chain_rail[0] - 0.5
        place.tap_strip(canvas, -0.25, self.ring_inner_low + 0.15, 0.25, spine_top, p_type=True)
        for layer in ("Activ", "Metal1"):
            canvas.rect(layer, -0.25, self.ring_bottom, 0.25, self.ring_inner_low + 0.15)
        canvas.rect("Metal1", -0.25, spine_top - 0.1, 0.25, self.chain_rail[1])
        self.report.append(f"substrate tap on the axis up to y {spine_top:.2f}")

        # draw supply stripes, joined at both cell edges
        for net, intervals in (("VDD", self.supply), ("GND", self.ground)):
            for y0, y1 in intervals:
                canvas.rect("TopMetal1", -self.half_width, y0, self.half_width, y1)
            if len(intervals) > 1:
                for side in (-1, 1):
                    x_edge = side * self.half_width
                    x_inner = x_edge - side * self.stripe_height
                    canvas.rect("TopMetal1", x_edge, intervals[0][0], x_inner, intervals[-1][1])
            canvas.label("TopMetal1", net, -self.half_width, intervals[0][0], -self.half_width + 2.0, intervals[0][1])

    def draw_chain(self, canvas):
        gate_y = self.chain_gate_y
        rail_low, rail_high = self.chain_rail
        supply_low, supply_high = self.chain_supply
        supply_top = min(supply_high, supply_low + 2 * CHAIN_PAD)
        previous_drain = None
        sources = []
        drains = []
        for (pmos, nmos), center, half in zip(self.stages, self.chain_x, self.chain_halves):
            placed = []
            for device, y in ((pmos, self.chain_pmos_low), (nmos, self.chain_nmos_top - nmos.finger_width)):
                row = place.MosRow(canvas, device.kind, 1, device.finger_width, device.length, center - half, y)
                gate_center = sum(row.gates[0]) / 2
                if abs(gate_center - center) > 0.006 or len(row.strips) != 2:
                    fail(f"{device.kind} PCell put the {device.name} gate at x {gate_center:.3f} um, "
                         f"not {center:.3f} um")
                placed.append(row)
            upper, lower = placed
            source, drain = upper.strips
            sources.append(source)
            drains.append(drain)

            # tie the NMOS source down to the ground rail and the PMOS source up to the VDD bridge
            canvas.rect("Metal1", source - 0.08, rail_low, source + 0.08, lower.y0 + 0.1)
            canvas.rect("Metal1", source - 0.08, upper.y0, source + 0.08, max(upper.y1, supply_top))
            canvas.stack("Metal1", "Metal3", source - 0.15, supply_low, source + 0.15, supply_top)

            # join drains and gates across the well edge
            canvas.rect("Metal1", drain - 0.08, lower.y1 - 0.1, drain + 0.08, upper.y0 + 0.1)
            canvas.rect("GatPoly", upper.gates[0][0], lower.y1, upper.gates[0][1], upper.y0)

            # contact the gate and take the previous output to it
            pad = min(CHAIN_PAD, pmos.length / 2 - 0.07)
            canvas.rect("Metal1", center - pad, gate_y - CHAIN_PAD, center + pad, gate_y + CHAIN_PAD)
            canvas.contacts(center - pad + 0.07, gate_y - CHAIN_PAD + 0.07,
                            center + pad - 0.07, gate_y + CHAIN_PAD - 0.07)
            if previous_drain is None:
                first_pad = pad
            else:
                canvas.rect("Metal1", previous_drain, gate_y - 0.15, center - pad + 0.01, gate_y + 0.15)
            previous_drain = drain

        # run the ground rail and the VDD bridge
        canvas.rect("Metal1", sources[0] - 0.08, rail_low, sources[-1] + 0.08, rail_high)
        canvas.rect("Metal3", -self.row_inner - 0.01, supply_low, self.row_inner + 0.01, supply_high)

        # bring EN from the axis column to the first gate
        first = self.chain_x[0]
        in_y = self.chain_in_y
        canvas.stack("Metal2", "Metal4", -CHAIN_PAD, in_y - CHAIN_PAD, CHAIN_PAD, in_y + CHAIN_PAD)
        canvas.rect("Metal2", first - 0.15, in_y - 0.15, 0.0, in_y + 0.15)
        canvas.rect("Metal2", first - 0.15, in_y - 0.15, first + 0.15, gate_y)
        canvas.rect("Metal2", first - first_pad, gate_y - CHAIN_PAD, first + first_pad, gate_y + CHAIN_PAD)
        canvas.vias("Metal1", first - first_pad, gate_y - CHAIN_PAD, first + first_pad, gate_y + CHAIN_PAD)

        # take ENDB from the last drain back to the axis along the gate contacts
        # Grow the pad outwards only, because a short gate leaves just the Metal1 space between strip and gate contact.
        canvas.rect("Metal1", drain - 0.08, gate_y - 0.2, drain + 0.22, gate_y + 0.2)
        canvas.vias("Metal1", drain - 0.08, gate_y - 0.2, drain + 0.22, gate_y + 0.2)
        canvas.rect("Metal2", 0.0, gate_y - 0.2, drain + 0.22, gate_y + 0.2)
        canvas.stack("Metal2", "Metal5", -CHAIN_PAD, gate_y - CHAIN_PAD, CHAIN_PAD, gate_y + CHAIN_PAD)

        # pick up E1 and E2 on the NMOS drains and drop them to the load feeds, mirrored about the axis
        descent = drains[0]
        if not self.feed[0] + 0.1 <= descent <= self.feed[2] - 0.1:
            fail(f"E1 leaves the delay chain at x {descent:.2f} um, outside the CD1 feed stack")
        for drain, pickup_y, x in zip(drains, self.pickup_y, (descent, -descent)):
            low, high = pickup_y - PICKUP_HALF, pickup_y + PICKUP_HALF
            canvas.rect("Metal1", drain - 0.13, low, drain + 0.13, high)
            canvas.rect("Via1", drain - 0.095, pickup_y - 0.095, drain + 0.095, pickup_y + 0.095)
            canvas.rect("Metal2", min(drain, x) - 0.15, low, max(drain, x) + 0.15, high)
            canvas.rect("Metal2", x - 0.1, self.feed[1], x + 0.1, high)

        left = self.chain_x[0] - self.chain_halves[0]
        right = self.chain_x[-1] + self.chain_halves[-1]
        self.report.append(f"delay chain of {len(self.stages)} inverters at x {left:.2f} to {right:.2f}, "
                           f"y {self.chain_nmos_top - max(n.finger_width for _, n in self.stages):.2f} "
                           f"to {self.chain_pmos_top:.2f}")


def main():
    started = time.time()
    arguments = globals()
    gds_path = arguments.get("gds")
    if not gds_path:
        fail("no output given (use -rd gds=PATH)")
    sizes_path = arguments.get("sizes")
    sizes = read_sizes(sizes_path)
    print(f"power_osc: sizes from {sizes_path}")

    floorplan = Floorplan(sizes)
    rows = [row["fingers_by_half"] for row in floorplan.plan]
    print(f"power_osc: {len(rows)} rows a half within {floorplan.span:.1f} um, fingers bottom to top {rows}")
    canvas = place.Canvas(CELL)
    floorplan.draw(canvas)
    for line in floorplan.report:
        print(f"power_osc: {line}")

    canvas.write(gds_path)
    box = canvas.top.dbbox()
    print(f"power_osc: wrote {gds_path}")
    print(f"power_osc: bounding box {box.width():.2f} x {box.height():.2f} um, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), {box.area():.0f} um2")
    print(f"power_osc: drawn in {time.time() - started:.1f} s")


main()
