# Rectifier layout

import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import place  # noqa: E402

CELL = "rectifier"
PORTS = ["LS_P", "LS_N", "VRECT", "GND", "STOP", "EN"]
TOPOLOGY = {
    "MNA": ("sg13_hv_nmos", {"d": "LS_P", "g": "LS_N", "s": "GND", "b": "GND"}),
    "MNB": ("sg13_hv_nmos", {"d": "LS_N", "g": "LS_P", "s": "GND", "b": "GND"}),
    "MPA": ("sg13_hv_pmos", {"d": "LS_P", "g": "GPA", "s": "VRECT", "b": "VRECT"}),
    "MPB": ("sg13_hv_pmos", {"d": "LS_N", "g": "GPB", "s": "VRECT", "b": "VRECT"}),
    "MCA": ("sg13_hv_pmos", {"d": "GPA", "g": "VRECT", "s": "VRECT", "b": "VRECT"}),
    "MCB": ("sg13_hv_pmos", {"d": "GPB", "g": "VRECT", "s": "VRECT", "b": "VRECT"}),
    "MSA": ("sg13_hv_nmos", {"d": "LS_P", "g": "STOP", "s": "GND", "b": "GND"}),
    "MSB": ("sg13_hv_nmos", {"d": "LS_N", "g": "STOP", "s": "GND", "b": "GND"}),
    "MRA": ("sg13_hv_pmos", {"d": "GPA", "g": "EN", "s": "VRECT", "b": "VRECT"}),
    "MRB": ("sg13_hv_pmos", {"d": "GPB", "g": "EN", "s": "VRECT", "b": "VRECT"}),
    "CCA": ("cap_cmim", {"plus": "GPA", "minus": "LS_N"}),
    "CCB": ("cap_cmim", {"plus": "GPB", "minus": "LS_P"}),
    "RA": ("rppd", {"plus": "GPA", "minus": "VRECT", "bulk": "GND"}),
    "RB": ("rppd", {"plus": "GPB", "minus": "VRECT", "bulk": "GND"}),
    "CS1": ("cap_cmim", {"plus": "LS_P", "minus": "LS_N"}),
    "CS2": ("cap_cmim", {"plus": "LS_N", "minus": "LS_P"}),
}
PAIRS = (("MNA", "MNB"), ("MPA", "MPB"), ("MCA", "MCB"), ("MSA", "MSB"), ("MRA", "MRB"), ("CCA", "CCB"),
         ("RA", "RB"), ("CS1", "CS2"))
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

# design currents in mA, rms at 400 MHz on the secondary nodes and gates, DC on VRECT
LS_MA = 15.0
VRECT_MA = 5.0
GATE_MA = 5.0

# floorplan, um; x is measured from the axis of symmetry
CENTER_GAP = 0.8
STACK_GAP = 0.3
STACK_WIDTH = 0.8
ROW_GAP_X = 0.5
MIN_SPAN = 20.0
MAX_SPAN = 45.0
MIN_FINGER = 3.0
MIN_CLAMP_FINGER = 1.0
SWITCH_GAP = 2.0
STOP_WIDTH = 0.4
ENABLE_WIDTH = 0.4
RING_WIDTH = 0.5
RING_MARGIN_X = 1.0
RING_BOTTOM = 0.1
WELL_RING_SPACE = 0.6
BUS_SPLIT = 0.2
ROW_SEPARATION = 0.45
WELL_GAP = 1.4
TAP_HEIGHT = 0.4
TAP_PAD = 1.4
TAP_CLEAR = 0.85
SPINE_HEIGHT = 15.0
STRIPE_HEIGHT = 2.0
TM1_SPACE = 1.7
M5_SPACE = 0.6
LANDING_HEIGHT = 2.0
GATE_COLUMN = 3.0
CROSS_CLEARANCE = 1.7
MIM_GAP = 2.0
RES_GAP = 1.0
RES_PITCH_GAP = 1.0


def fail(message):
    sys.stderr.write(f"rectifier: {message}\n")
    sys.exit(1)


def read_sizes(path):
    try:
        sizes = place.read_devices(path, CELL, PORTS, TOPOLOGY, PCELLS)
    except place.SizesError as error:
        fail(str(error))

    # check what the floorplan needs
    for left, right in PAIRS:
        if sizes[left] != sizes[right]:
            fail(f"{left} and {right} must have equal sizes to be drawn mirrored")
    for name, least in (("MNA", MIN_FINGER), ("MPA", MIN_FINGER), ("MCA", MIN_CLAMP_FINGER),
                        ("MSA", MIN_CLAMP_FINGER), ("MRA", MIN_CLAMP_FINGER)):
        finger = sizes[name]["w"] / sizes[name]["ng"]
        if finger < least:
            fail(f"{name} has {finger:.3f} um fingers; this floorplan needs at least {least} um")
    switch_finger = sizes["MSA"]["w"] / sizes["MSA"]["ng"]
    row_finger = sizes["MNA"]["w"] / sizes["MNA"]["ng"]
    if switch_finger > row_finger + 1e-9:
        fail(f"MSA has {switch_finger:.3f} um fingers; they must be no wider than the {row_finger:.3f} um "
             f"of the MNA row it shares")
    for name in ("CCA", "CS1"):
        cap = sizes[name]
        if min(cap["w"], cap["l"]) < 1.14 or cap["w"] * cap["l"] > 5625.0:
            fail(f"cap_cmim {name} unit {cap['w']} x {cap['l']} um is outside the kit's 1.14 um and 5625 um2 limits")
    resistor = sizes["RA"]
    if resistor["w"] < 0.5 or resistor["l"] < 0.5:
        fail(f"rppd {resistor['w']} x {resistor['l']} um is under the kit's 0.5 um minimum")
    return sizes


class Device:
    def __init__(self, name, size, source, drain, gate):
        self.name = name
        self.kind = PCELLS[TOPOLOGY[name][0]]
        self.fingers = size["ng"] * size["m"]
        self.finger_width = size["w"] / size["ng"]
        self.length = place.snap(size["l"])
        self.pitch = 0.38 + self.length
        self.nets = {"S": source, "D": drain}
        self.gate = gate

    def row_length(self, fingers):
        return fingers * self.pitch + 0.30

    def split(self, span):
        per_row = max(1, int((span - 0.30) // self.pitch))
        return place.spread(self.fingers, max(1, math.ceil(self.fingers / per_row)))


def supplies_face(lower, upper):
    return {lower["device"].nets[lower["top"]], upper["device"].nets[upper["bottom"]]} == {"GND", "VRECT"}


def gate_reach(row, side):
    return place.MosRow.reach(row["gate_side"] == side or (side == "top" and row.get("switch", False)))


class Floorplan:
    """Left half of the cell in view coordinates (x < 0); the right half is its mirror image.

    In a half, OWN is its secondary node, OTHER is the opposite one and GATE is its PMOS gate.
    """

    def __init__(self, sizes):
        self.coupling = sizes["CCA"]
        self.tuning = sizes["CS1"]
        self.resistor = sizes["RA"]
        self.devices = {
            "MN": Device("MNA", sizes["MNA"], "GND", "OWN", "OTHER"),
            "MP": Device("MPA", sizes["MPA"], "VRECT", "OWN", "GATE"),
            "MC": Device("MCA", sizes["MCA"], "VRECT", "GATE", "VRECT"),
            "MR": Device("MRA", sizes["MRA"], "VRECT", "GATE", "EN"),
            "MS": Device("MSA", sizes["MSA"], "GND", "OWN", "STOP"),
        }
        self.report = []
        self.plan_x()
        self.plan_rows()
        self.plan_y()
        self.plan_buses()
        self.plan_caps()
        self.plan_resistor()
        self.plan_edge()

    def plan_x(self):
        self.line_width = max(3.0, place.width_for(GATE_MA, "Metal4") / 2)
        self.gate_width = max(2.0, place.width_for(GATE_MA, "Metal4"))
        self.edge_width = max(3.0, place.width_for(LS_MA, "Metal4") / 2)
        self.center_inner = CENTER_GAP
        self.center_outer = self.center_inner + self.line_width
        self.stack_n_inner = self.center_outer + STACK_GAP
        self.stack_n_outer = self.stack_n_inner + STACK_WIDTH
        self.row_inner = self.stack_n_outer + ROW_GAP_X
        self.plate_inner = self.center_outer - 0.5
        widest = max(self.coupling["w"], self.tuning["w"])
        self.edge_for_caps = self.plate_inner + widest + 1.2 + 1.0
        outer_allowance = ROW_GAP_X + STACK_WIDTH + STACK_GAP + self.gate_width + RING_MARGIN_X + RING_WIDTH
        self.span = min(max(self.edge_for_caps - self.row_inner - outer_allowance, MIN_SPAN), MAX_SPAN)

    def plan_rows(self):
        devices = self.devices
        self.plan = place.plan_rows([
            (devices["MN"], devices["MN"].split(self.span)),
            (devices["MP"], devices["MP"].split(self.span)),
        ], clash=("GND", "VRECT"))
        for row in self.plan:
            row["gate_side"] = "bottom" if row["bottom"] == "S" else "top"
            row["length"] = row["device"].row_length(row["fingers"])
            row["x0"] = -(self.row_inner + row["length"])
        longest_p = max(row["length"] for row in self.plan if row["device"].kind == "pmosHV")

        # stack the reset and clamp rows over the PMOS rows, sharing one drain bus
        for name, bottom, top, gate_side in (("MR", "S", "D", "bottom"), ("MC", "D", "S", "top")):
            device = devices[name]
            length = device.row_length(device.fingers)
            if length > longest_p + 1e-9:
                fail(f"{device.name} needs a {length:.2f} um row, longer than the {longest_p:.2f} um PMOS rows "
                     f"under it")
            self.plan.append({"device": device, "fingers": device.fingers, "bottom": bottom, "top": top,
                              "gate_side": gate_side, "length": length, "x0": -(self.row_inner + longest_p)})

        # hang the hold-down switch off the outer end of the bottom NMOS row, gate on top
        host = self.plan[0]
        host["switch"] = True
        switch = devices["MS"]
        self.switch_inner = self.row_inner + host["length"] + SWITCH_GAP
        self.switch_outer = self.switch_inner + switch.row_length(switch.fingers)

        self.pmos = [row for row in self.plan if row["device"].kind == "pmosHV"]
        self.nmos = [row for row in self.plan if row["device"].kind == "nmosHV"]
        self.longest = max(row["length"] for row in self.plan)
        self.longest_p = max(row["length"] for row in self.pmos)
        self.stack_p_inner = self.row_inner + self.longest_p + ROW_GAP_X
        self.stack_p_outer = self.stack_p_inner + STACK_WIDTH
        self.gate_inner = self.stack_p_outer + STACK_GAP
        self.gate_outer = self.gate_inner + self.gate_width
        self.well_x = self.stack_p_outer + 0.3
        self.ring_inner_x = max(self.row_inner + self.longest + RING_MARGIN_X, self.switch_outer + RING_MARGIN_X,
                                self.well_x + WELL_RING_SPACE)
        self.ring_outer_x = self.ring_inner_x + RING_WIDTH

    def plan_y(self):
        self.ring_inner_low = RING_BOTTOM + RING_WIDTH
        y = self.ring_inner_low + max(0.8, gate_reach(self.plan[0], "bottom") + 0.3)
        for index, row in enumerate(self.plan):
            row["tap_below"] = False
            if index > 0:
                lower = self.plan[index - 1]
                gap = gate_reach(lower, "top") + gate_reach(row, "bottom") + ROW_SEPARATION
                if lower["device"].kind != row["device"].kind:
                    gap = max(gap, WELL_GAP)

                # keep facing GND and VRECT buses a stripe and a TopMetal1 space apart
                if supplies_face(lower, row):
                    gap = max(gap, STRIPE_HEIGHT + TM1_SPACE)

                # share each pair of PMOS sources with an n-tap strip
                if lower["device"] is row["device"] and row["device"].kind == "pmosHV" and row["bottom"] == "S":
                    row["tap_below"] = True
                    gap = max(gap, 2 * TAP_CLEAR + TAP_HEIGHT)
                y = lower["y1"] + gap
            row["y0"] = place.snap(y)
            row["y1"] = place.snap(y + row["device"].finger_width)
            row["mid"] = place.snap((row["y0"] + row["y1"]) / 2)

        top = self.plan[-1]
        self.tap_low = place.snap(top["y1"] + gate_reach(top, "top") + ROW_SEPARATION)
        self.tap_high = self.tap_low + TAP_HEIGHT
        self.well_high = self.tap_high + 0.62
        self.ring_inner_high = self.well_high + 0.3
        self.ring_top = self.ring_inner_high + RING_WIDTH

    def plan_buses(self):
        # merge the facing halves of neighbouring rows when their nets agree
        buses = place.plan_buses(self.plan, BUS_SPLIT)
        buses[0]["y0"] = RING_BOTTOM
        self.buses = buses

        # grow supply buses into TopMetal1 stripes
        self.stripe_height = max(STRIPE_HEIGHT, place.width_for(VRECT_MA, "TopMetal1"))
        supply = [(bus["y0"], bus["y1"]) for bus in buses if bus["net"] == "VRECT"]
        self.supply = self.stripes(supply + [(self.tap_low, self.tap_low + TAP_PAD)])
        self.ground = self.stripes([(bus["y0"], bus["y1"]) for bus in buses if bus["net"] == "GND"])
        if self.supply[0][0] - self.ground[-1][1] < TM1_SPACE:
            fail("the VRECT and GND stripes overlap; the NMOS rows are too short for this floorplan")

        # start the gate lines at the lowest gate pads
        offset = place.MosRow.POLY_EXTENSION + place.MosRow.BAR_GAP / 2 + place.MosRow.BAR_HEIGHT / 2
        for row in self.plan:
            center = row["y1"] + offset if row["gate_side"] == "top" else row["y0"] - offset
            row["pad"] = (center - place.MosRow.PAD, center + place.MosRow.PAD)
        stop_center = self.plan[0]["y1"] + offset
        self.stop = (place.snap(stop_center - STOP_WIDTH / 2), place.snap(stop_center + STOP_WIDTH / 2))
        reset = self.row_of("MR")
        enable_center = sum(reset["pad"]) / 2
        self.enable = (place.snap(enable_center - ENABLE_WIDTH / 2), place.snap(enable_center + ENABLE_WIDTH / 2))
        self.other_low = min(row["pad"][0] for row in self.nmos)
        self.gate_low = min(row["pad"][0] for row in self.pmos if row["device"].gate == "GATE")
        self.own_low = min(bus["y0"] for bus in buses if bus["net"] == "OWN")

    def row_of(self, key):
        return next(row for row in self.plan if row["device"] is self.devices[key])

    def stripes(self, intervals):
        return place.merge_stripes(intervals, self.stripe_height, TM1_SPACE)

    def plan_caps(self):
        tuning = self.tuning
        self.cross_height = place.snap((tuning["l"] - 0.4 - TM1_SPACE) / 2 - place.GRID)
        if self.cross_height < 1.64:
            fail(f"cap_cmim units {tuning['l']} um long leave no room for the cross straps")

        # land the gate on TopMetal1 between the well tap stripe and the coupling capacitors
        self.landing_low = place.snap(max(self.supply[-1][1] + TM1_SPACE, self.ring_top + 0.3))
        self.landing_high = self.landing_low + LANDING_HEIGHT
        self.cap_low = place.snap(self.landing_high + M5_SPACE + 0.6)
        units = []
        y = self.cap_low
        for kind, cap in (("coupling", self.coupling), ("tuning", tuning)):
            for _ in range(cap["m"]):
                units.append({"kind": kind, "y": place.snap(y), "w": cap["w"], "l": cap["l"]})
                y += cap["l"] + MIM_GAP
        self.units = units
        self.cap_top = place.snap(y - MIM_GAP + 0.6)
        self.coupling_top = max(unit["y"] + unit["l"] for unit in units if unit["kind"] == "coupling")

        # place the gate column over the coupling plates, near the gate line when it can
        mim_low = self.plate_inner + 0.6
        mim_high = mim_low + self.coupling["w"]
        wanted = self.gate_inner
        column_low = min(max(wanted, mim_low + 1.0), mim_high - 1.0 - GATE_COLUMN)
        column_low = max(column_low, mim_low + 0.4)
        self.column = (place.snap(column_low), place.snap(min(column_low + GATE_COLUMN, mim_high - 0.4)))
        if self.column[1] - self.column[0] < 1.64:
            fail(f"cap_cmim {self.coupling['w']} um wide leaves no room for the gate column")

    def plan_resistor(self):
        # size one resistor in a layout of its own, so that no unplaced variant lands in the GDS
        probe = place.Canvas("probe")
        self.res_body = probe.pcell("rppd", self.resistor_params(), 0.0, 0.0).dbbox()
        self.res_near = self.gate_outer + RES_GAP
        self.res_far = self.res_near + self.resistor["m"] * (self.res_body.width() + RES_PITCH_GAP) - RES_PITCH_GAP
        self.res_y = place.snap(self.ring_top + 0.1 + 0.61 + 0.5)
        self.res_top = self.res_y + self.res_body.top

    def plan_edge(self):
        self.edge_inner = max(self.edge_for_caps, self.ring_outer_x + 0.5, self.res_far + 1.0)
        self.edge_outer = self.edge_inner + self.edge_width
        self.half_width = self.edge_outer

    def resistor_params(self):
        resistor = self.resistor
        return {"w": place.micron(resistor["w"]), "l": place.micron(resistor["l"]), "b": str(resistor["b"])}

    def draw(self, canvas):
        self.cuts = {"VRECT": {}, "GND": {}}
        self.draw_half(canvas, "LS_P", True)
        self.draw_half(canvas.mirrored(), "LS_N", False)
        self.draw_common(canvas)
        for net in ("VRECT", "GND"):
            cuts = self.cuts[net]
            counts = ", ".join(f"{count} {cut}" for cut, count in sorted(cuts.items()))
            self.report.append(f"{net} stacks carry {place.capacity(cuts):.0f} mA average ({counts})")
        stripe_ma = self.stripe_height * place.CURRENT["TopMetal1"]
        self.report.append(f"VRECT and GND stripes {self.stripe_height} um of TopMetal1, {stripe_ma:.0f} mA")
        self.report.append(f"secondary lines {self.edge_width} um of Metal4 and Metal5 "
                           f"({2 * self.edge_width * place.CURRENT['Metal4']:.1f} mA), "
                           f"TopMetal1 along the tuning capacitors")
        self.report.append(f"gate lines {self.gate_width} um of Metal4 "
                           f"({self.gate_width * place.CURRENT['Metal4']:.1f} mA), cross lines {self.line_width} um "
                           f"of Metal4 and Metal5")

    def add_cuts(self, net, cuts):
        for cut, count in cuts.items():
            self.cuts[net][cut] = self.cuts[net].get(cut, 0) + count

    def draw_half(self, view, own_label, upper):
        # place rows, strap them and bring each gate to its line
        for row in self.plan:
            device = row["device"]
            length = row["length"]
            placed = place.MosRow(view, device.kind, row["fingers"], device.finger_width, device.length,
                                  row["x0"], row["y0"])
            if abs(placed.length - length) > 0.011 or abs(placed.pitch - device.pitch) > 0.006:
                fail(f"{device.kind} PCell drew a {placed.length:.3f} um row where {length:.3f} um was planned")
            if abs((placed.y1 - placed.y0) - (row["y1"] - row["y0"])) > 0.011:
                fail(f"{device.kind} PCell drew {placed.y1 - placed.y0:.3f} um fingers where "
                     f"{row['y1'] - row['y0']:.3f} um were planned")
            placed.strap(view, row["own"], min(0.44, placed.pitch - 0.3))
            side = row["gate_side"]
            if device.gate == "OTHER":
                pad = placed.gate(view, side, (-self.stack_n_outer, -self.stack_n_inner))
                view.rect("Metal4", -self.stack_n_inner - 0.01, pad[0], -self.center_inner, pad[1])
            elif device.gate == "GATE":
                pad = placed.gate(view, side, (-self.stack_p_outer, -self.stack_p_inner))
                view.rect("Metal4", -self.gate_outer, pad[0], -self.stack_p_inner, pad[1])
            elif device.gate == "EN":
                # leave EN itself to the common shapes, which run it edge to edge
                placed.gate(view, side, (-self.stack_p_outer, -self.stack_p_inner), metal="Metal2")
            elif device.gate == "VRECT" and side == "top" and row is self.plan[-1]:
                # fill Metal1 from the gate bar up to the well tap, which is VRECT
                pad = placed.gate(view, side, (-self.stack_p_outer, -self.stack_p_inner), metal="Metal1")
                bar_low = (pad[0] + pad[1]) / 2 - 0.13
                view.rect("Metal1", placed.x0, bar_low, placed.x1, self.tap_high)
            else:
                fail(f"{device.name} has its gate on {device.gate} at the {side}, which this floorplan cannot route")

        # place the hold-down switch on the buses of the bottom row, top aligned, gate stack inboard
        host = self.plan[0]
        switch = self.devices["MS"]
        switch_low = place.snap(host["y1"] - switch.finger_width)
        placed = place.MosRow(view, switch.kind, switch.fingers, switch.finger_width, switch.length,
                              -self.switch_outer, switch_low)
        if abs(placed.x0 + self.switch_outer) > 0.011 or abs(placed.x1 + self.switch_inner) > 0.011:
            fail(f"{switch.kind} PCell drew the switch from {placed.x0:.3f} to {placed.x1:.3f} um "
                 f"where {-self.switch_outer:.3f} to {-self.switch_inner:.3f} um was planned")
        placed.strap(view, host["own"], min(0.44, placed.pitch - 0.3))
        stack_middle = self.switch_inner - SWITCH_GAP / 2
        placed.gate(view, "top", (-stack_middle - STACK_WIDTH / 2, -stack_middle + STACK_WIDTH / 2),
                    metal="Metal2")

        # add n-taps between PMOS sources and pSD across PMOS drain gaps
        for lower, row in zip(self.plan, self.plan[1:]):
            if row["device"].kind != "pmosHV" or lower["device"].kind != "pmosHV" or lower["top"] != row["bottom"]:
                continue
            x_outer = min(lower["x0"], row["x0"])
            x_inner = max(lower["x0"] + lower["length"], row["x0"] + row["length"])
            if row["tap_below"]:
                tap_y = lower["y1"] + TAP_CLEAR
                place.tap_strip(view, x_outer, tap_y, x_inner, tap_y + TAP_HEIGHT)
                view.vias("Metal1", x_outer, tap_y, x_inner, tap_y + TAP_HEIGHT)
                view.rect("Metal2", x_outer, tap_y, x_inner, tap_y + TAP_HEIGHT)
                view.vias("Metal2", x_outer, tap_y, x_inner, tap_y + TAP_HEIGHT)
            elif row["bottom"] == "D":
                view.rect("pSD", x_outer - 0.18, lower["y1"], x_inner + 0.18, row["y0"])

        # draw buses
        gate_keepout = [(-self.gate_outer - 0.3, -self.gate_inner + 0.3)]
        for bus in self.buses:
            members = bus["rows"]
            x_inner = max(row["x0"] + row["length"] for row in members)
            x_outer = min(row["x0"] for row in members)
            if any(row.get("switch", False) for row in members):
                x_outer = min(x_outer, -self.switch_outer)
            y0, y1 = bus["y0"], bus["y1"]
            if bus["net"] == "OWN":
                current = sum(LS_MA / 2 * row["fingers"] / row["device"].fingers for row in members)
                per_layer = place.CURRENT["Metal3"] * (y1 - y0)
                layers = min(3, max(1, math.ceil(current / per_layer)))
                crosses_gate = y1 > self.gate_low - 0.3

                # cross the gate line on Metal3 and Metal5, since the line itself is Metal4
                if crosses_gate and layers > 1:
                    layers = 3
                metals = place.METALS[2:2 + layers]
                keepouts = gate_keepout if crosses_gate else []
                view.rect("Metal3", -self.edge_outer, y0, x_inner, y1)
                view.vias("Metal3", -self.edge_outer, y0, -self.edge_inner, y1)
                for lo, hi in place.subtract((-self.edge_inner + 0.3, x_inner), keepouts):
                    view.stack("Metal3", metals[-1], lo, y0, hi, y1)
                for metal in metals[1:]:
                    view.rect(metal, -self.edge_outer, y0, -self.edge_inner + 0.3, y1)
                crossing = metals
                if crosses_gate and layers > 1:
                    view.rect("Metal5", -self.gate_outer - 0.5, y0, -self.gate_inner + 0.5, y1)
                    crossing = ["Metal3", "Metal5"]
                elif crosses_gate:
                    crossing = ["Metal3"]
                capacity = per_layer * len(crossing)
                if upper:
                    passing = ""
                    if crosses_gate:
                        over = " and Metal5 over" if len(crossing) > 1 else ""
                        passing = f", Metal3 under{over} the gate line"
                    self.report.append(f"secondary bus at y {y0:.2f}: {y1 - y0:.2f} um, {current:.1f} mA, "
                                       f"{'+'.join(metals)}{passing}, {capacity:.1f} mA")
                    if capacity < current:
                        self.report.append(f"warning: the secondary bus at y {y0:.2f} carries {capacity:.1f} mA, "
                                           f"short of {current:.1f} mA")
            elif bus["net"] in ("VRECT", "GND"):
                view.rect("Metal3", x_outer, y0, x_inner, y1)
                cuts = view.stacks("Metal3", "TopMetal1", x_outer, y0, x_inner, y1)
                self.add_cuts(bus["net"], cuts)
            elif bus["net"] == "GATE":
                view.rect("Metal3", -self.gate_outer, y0, x_inner, y1)
                view.vias("Metal3", -self.gate_outer, y0, -self.gate_inner, y1)
            else:
                fail(f"bus net {bus['net']} has no route")

        # run the secondary line at the outer edge, the cross line near the axis
        cap_top = self.cap_top
        for metal in ("Metal4", "Metal5"):
            view.rect(metal, -self.edge_outer, self.own_low, -self.edge_inner, cap_top)
            view.rect(metal, -self.center_outer, self.other_low, -self.center_inner, cap_top)
        view.vias("Metal4", -self.edge_outer, self.own_low, -self.edge_inner, cap_top)
        view.vias("Metal4", -self.center_outer, self.other_low, -self.center_inner, cap_top)

        # run the gate line up to its TopMetal1 landing and the resistor
        gate_top = max(self.landing_high, self.res_top)
        view.rect("Metal4", -self.gate_outer, self.gate_low, -self.gate_inner, gate_top)
        column_low, column_high = self.column
        low, high = self.landing_low, self.landing_high
        view.rect("Metal4", -max(self.gate_outer, column_high), low, -min(self.gate_inner, column_low), high)
        view.rect("Metal5", -column_high, low, -column_low, high)
        view.vias("Metal4", -column_high, low, -column_low, high)
        view.vias("Metal5", -column_high, low, -column_low, high)
        view.rect("TopMetal1", -column_high, low, -column_low, self.coupling_top - 0.3)

        # place capacitor units: tuning plates out to the secondary line and across to the other half
        tuning = self.tuning
        strap_lows = []
        for unit in self.units:
            mim_y = unit["y"]
            placed = place.MimUnit(view, unit["w"], unit["l"], -(self.plate_inner + 0.6 + unit["w"]), mim_y)
            if unit["kind"] != "tuning":
                continue
            # cover the plate's full height, which can stand a little proud of the MIM
            view.rect("TopMetal1", -self.edge_outer, placed.top[1], placed.top[0] + 1.0, placed.top[3])
            strap_lows.append(placed.top[1])
            if upper:
                cross_low, cross_high = mim_y + tuning["l"] - 0.2 - self.cross_height, mim_y + tuning["l"] - 0.2
            else:
                cross_low, cross_high = mim_y + 0.2, mim_y + 0.2 + self.cross_height
            cross_end = -placed.top[2] - CROSS_CLEARANCE
            view.rect("TopMetal1", placed.top[2] - 1.0, cross_low, cross_end, cross_high)
            view.vias("Metal5", self.center_inner, cross_low, cross_end, cross_high)
        edge_low = min(strap_lows)
        view.rect("TopMetal1", -self.edge_outer, edge_low, -self.edge_inner, cap_top)
        view.vias("Metal5", -self.edge_outer, edge_low, -self.edge_inner, cap_top)

        self.draw_resistors(view)
        view.label("TopMetal1", own_label, -self.edge_outer, cap_top - 2.0, -self.edge_inner, cap_top)

    def draw_resistors(self, view):
        """Resistors above the ring: one end to the well tap on Metal2, the other to the gate line on Metal3."""
        supply, gate = [], []
        body = self.res_body
        for index in range(self.resistor["m"]):
            origin = -self.res_near - index * (body.width() + RES_PITCH_GAP) - body.right
            placed = view.pcell("rppd", self.resistor_params(), origin, self.res_y)
            heads = sorted(
                ((origin + box.left, self.res_y + box.bottom, origin + box.right, self.res_y + box.top)
                 for box in view.boxes(placed, "Metal1")),
                key=lambda head: (head[1], head[0]),
            )
            if len(heads) != 2:
                fail(f"the rppd PCell drew {len(heads)} Metal1 heads where 2 were expected")

            # take the lower end to VRECT, or the outer one when an odd bend count puts both at the bottom
            supply.append(heads[0])
            gate.append(heads[1])

        # tie the supply ends down to the well tap
        tap_low, tap_high = self.tap_low, self.tap_high
        for x1, y1, x2, y2 in supply:
            view.vias("Metal1", x1, y1, x2, y2)
            view.rect("Metal2", x1, tap_low, x2, y2)
        far = min(head[0] for head in supply)
        view.rect("Metal2", far, tap_low, -(self.row_inner + self.longest_p) + 0.5, tap_high)

        # tie the gate ends to the gate line
        for x1, y1, x2, y2 in gate:
            view.rect("Metal2", x1, y1 - 0.1, x2, y2 + 0.1)
            view.vias("Metal1", x1, y1, x2, y2)
            view.vias("Metal2", x1, y1, x2, y2)
        low = min(head[1] for head in gate)
        high = max(head[3] for head in gate)
        far = min(head[0] for head in gate)
        view.rect("Metal3", far, low, -self.gate_inner, high)
        view.rect("Metal3", -self.gate_outer, low, -self.gate_inner, max(high, low + 0.6))
        view.vias("Metal3", -self.gate_outer, low, -self.gate_inner, max(high, low + 0.6))

    def draw_common(self, canvas):
        # draw the well and the thick oxide
        well_x = self.well_x
        canvas.rect("NWell", -well_x, self.pmos[0]["y0"] - 0.62, well_x, self.well_high)
        oxide_x = self.ring_inner_x - 0.27
        canvas.rect("ThickGateOx", -oxide_x, self.ring_inner_low + 0.27, oxide_x, self.ring_inner_high - 0.27)

        # tie the well to VRECT above the clamp
        tap_x = self.row_inner + self.longest_p
        low, high = self.tap_low, self.tap_high
        place.tap_strip(canvas, -tap_x, low, tap_x, high)
        canvas.vias("Metal1", -tap_x, low, tap_x, high)
        canvas.rect("Metal2", -tap_x, low, tap_x, high)
        canvas.vias("Metal2", -tap_x, low, tap_x, high)
        canvas.rect("Metal3", -tap_x, low, tap_x, low + TAP_PAD)
        lines = [(-self.center_outer - 0.3, self.center_outer + 0.3)]
        self.add_cuts("VRECT", canvas.stacks("Metal3", "TopMetal1", -tap_x, low, tap_x, low + TAP_PAD, keepouts=lines))

        # draw the guard ring, tied to GND
        place.guard_ring(canvas, -self.ring_outer_x, RING_BOTTOM, self.ring_outer_x, self.ring_top, RING_WIDTH)

        # add a substrate tap up the axis for NMOS rows out of the ring's reach
        nmos_top = max(row["y1"] for row in self.nmos)
        if nmos_top - self.ring_inner_low > SPINE_HEIGHT:
            spine_top = min(nmos_top + 0.5, self.pmos[0]["y0"] - 0.62 - 0.7)
            place.tap_strip(canvas, -0.25, self.ring_inner_low + 0.15, 0.25, spine_top, p_type=True)
            for layer in ("Activ", "Metal1"):
                canvas.rect(layer, -0.25, RING_BOTTOM, 0.25, self.ring_inner_low + 0.15)
            self.report.append(f"substrate tap on the axis up to y {spine_top:.2f}")

        # run STOP edge to edge on Metal2 through both switch gate stacks
        # The line passes under both secondary buses for the same length, so their antiphase swing
        # largely cancels on STOP.
        low, high = self.stop
        canvas.rect("Metal2", -self.half_width, low, self.half_width, high)
        canvas.label("Metal2", "STOP", -self.half_width, low, -self.half_width + 2.0, high)
        switch = self.devices["MS"]
        self.report.append(f"hold-down switches {switch.fingers} x {switch.finger_width:.2f} um from x "
                           f"{self.switch_inner:.2f} to {self.switch_outer:.2f}, STOP on Metal2 at y {low:.2f} "
                           f"to {high:.2f}")

        # run EN edge to edge on Metal2 through both reset gate stacks
        low, high = self.enable
        canvas.rect("Metal2", -self.half_width, low, self.half_width, high)
        canvas.label("Metal2", "EN", -self.half_width, low, -self.half_width + 2.0, high)
        reset, clamp = self.row_of("MR"), self.row_of("MC")
        self.report.append(f"reset switches {reset['fingers']} x {reset['device'].finger_width:.2f} um at y "
                           f"{reset['y0']:.2f}, EN on Metal2 at y {low:.2f} to {high:.2f}; clamps {clamp['fingers']} x "
                           f"{clamp['device'].finger_width:.2f} um at y {clamp['y0']:.2f}, gates tied to the well tap")

        # draw supply stripes, joined at both cell edges
        for net, intervals in (("VRECT", self.supply), ("GND", self.ground)):
            for y0, y1 in intervals:
                canvas.rect("TopMetal1", -self.half_width, y0, self.half_width, y1)
            if len(intervals) > 1:
                for side in (-1, 1):
                    x_edge = side * self.half_width
                    x_inner = x_edge - side * self.stripe_height
                    canvas.rect("TopMetal1", x_edge, intervals[0][0], x_inner, intervals[-1][1])
            canvas.label("TopMetal1", net, -self.half_width, intervals[0][0], -self.half_width + 2.0, intervals[0][1])


def main():
    started = time.time()
    arguments = globals()
    gds_path = arguments.get("gds")
    if not gds_path:
        fail("no output given (use -rd gds=PATH)")
    sizes_path = arguments.get("sizes")
    sizes = read_sizes(sizes_path)
    print(f"rectifier: sizes from {sizes_path}")

    floorplan = Floorplan(sizes)
    rows = [(row["device"].name, row["fingers"]) for row in floorplan.plan]
    print(f"rectifier: {len(rows)} rows a half within {floorplan.span:.1f} um, bottom to top {rows}")
    canvas = place.Canvas(CELL)
    floorplan.draw(canvas)
    for line in floorplan.report:
        print(f"rectifier: {line}")

    canvas.write(gds_path)
    box = canvas.top.dbbox()
    print(f"rectifier: wrote {gds_path}")
    print(f"rectifier: bounding box {box.width():.2f} x {box.height():.2f} um, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), {box.area():.0f} um2")
    print(f"rectifier: drawn in {time.time() - started:.1f} s")


main()
