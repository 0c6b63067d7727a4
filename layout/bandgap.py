# Bandgap layout

import json
import os
import re
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import parts  # noqa: E402
import place  # noqa: E402

CELL = "bandgap"
PORTS = ["VRECT", "GND", "VREF"]
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

SINGLES = {
    "MC1": ("sg13_hv_nmos", {"d": "d1", "g": "vcasc", "s": "c1", "b": "GND"}),
    "MC2": ("sg13_hv_nmos", {"d": "x", "g": "vcasc", "s": "c2", "b": "GND"}),
    "MP1": ("sg13_hv_pmos", {"d": "d1", "g": "d1", "s": "s1", "b": "VRECT"}),
    "MP2": ("sg13_hv_pmos", {"d": "x", "g": "d1", "s": "s2", "b": "VRECT"}),
    "MP3": ("sg13_hv_pmos", {"d": "vbg", "g": "x", "s": "s3", "b": "VRECT"}),
    "MP4": ("sg13_hv_pmos", {"d": "vcasc", "g": "d1", "s": "s5", "b": "VRECT"}),
    "MP5": ("sg13_hv_pmos", {"d": "vcasc", "g": "GND", "s": "VRECT", "b": "VRECT"}),
    "MPF": ("sg13_hv_pmos", {"d": "GND", "g": "vbg", "s": "vcasc", "b": "vcasc"}),
    "MPS": ("sg13_hv_pmos", {"d": "gs", "g": "GND", "s": "VRECT", "b": "VRECT"}),
    "MS1": ("sg13_hv_nmos", {"d": "x", "g": "gs", "s": "GND", "b": "GND"}),
    "MS2": ("sg13_hv_nmos", {"d": "gs", "g": "vbg", "s": "GND", "b": "GND"}),
    "CC": ("cap_cmim", {"plus": "vbg", "minus": "c2"}),
    "C3": ("cap_cmim", {"plus": "VRECT", "minus": "s3"}),
    "CV": ("cap_cmim", {"plus": "vcasc", "minus": "GND"}),
    "CO": ("cap_cmim", {"plus": "VREF", "minus": "GND"}),
}
UNITS = {
    "Q1": {"c": "c1", "b": "vbg", "e": "ve", "bn": "GND"},
    "Q2": {"c": "c2", "b": "vbg", "e": "e2", "bn": "GND"},
    "QD": {"c": "VRECT", "b": "VRECT", "e": "VRECT", "bn": "GND"},
}
CHAINS = {
    "R1": ("e2", "ve"),
    "R2": ("ve", "GND"),
    "RS1": ("VRECT", "s1"),
    "RS2": ("VRECT", "s2"),
    "RS3": ("VRECT", "s3"),
    "RS5": ("VRECT", "s5"),
    "RV": ("vbg", "GND"),
    "RO": ("vbg", "VREF"),
}
GROUP = re.compile(r"(Q1|Q2|QD|R1|R2|RS1|RS2|RS3|RS5|RV|RO)_(\d+)")

# MOS rows, um
BUS_NEAR = 0.7
BUS_FAR = 1.1
BUS_HEIGHT = 0.6
STACK_WIDTH = 0.8
STRAP = 0.44
ROW_GAP = 2.0
TAP_HEIGHT = 0.5
WELL_MARGIN = 0.62
WELL_SPACE = 1.8
OXIDE_MARGIN = 0.62

# routing, um
TRACK = 0.6
TRACK_PITCH = 1.2
LANE = 0.5
LANE_PITCH = 1.2
LANE_STEP = 1.0
DUMMY_RISER = 1.2
LANE_SPACE = 0.5
PAD = 1.8
CAP_GAP = 0.6
PLATE_SPACE = 0.6
CHANNEL_SPACE = 0.6

# guard ring, um
RING_WIDTH = 0.5
RING_GAP = 1.0


def fail(message):
    sys.stderr.write(f"bandgap: {message}\n")
    sys.exit(1)


def group_counts(path):
    """Segments or units of each prefix named in a sizes file, by prefix."""

    # leave a broken file to the shared reader, which names the fault
    try:
        with open(path) as handle:
            names = [device["name"] for device in json.load(handle)["devices"]]
    except (OSError, ValueError, KeyError, TypeError):
        return {}
    counts = {}
    for name in names:
        found = GROUP.fullmatch(name) if isinstance(name, str) else None
        if found:
            counts.setdefault(found.group(1), []).append(int(found.group(2)))
    return counts


def chain_nets(prefix, count):
    start, end = CHAINS[prefix]
    nets = [start] + [f"{prefix.lower()}_{index}" for index in range(1, count)] + [end]
    return [{"plus": nets[index], "minus": nets[index + 1], "bulk": "GND"} for index in range(count)]


def read_sizes(path):
    counts = group_counts(path)
    if not counts:
        try:
            place.read_devices(path, CELL, PORTS, SINGLES, PCELLS)
        except place.SizesError as error:
            fail(str(error))
    topology = dict(SINGLES)
    groups = {}
    for prefix in list(UNITS) + list(CHAINS):
        indexes = sorted(counts.get(prefix, []))
        if not indexes:
            fail(f"sizes file {path} has no {prefix}_<k> devices")
        if indexes != list(range(len(indexes))):
            fail(f"the {prefix}_<k> devices in {path} must be numbered 0 to {len(indexes) - 1}")
        names = [f"{prefix}_{index}" for index in indexes]
        groups[prefix] = names
        if prefix in UNITS:
            for name in names:
                topology[name] = ("npn13G2", UNITS[prefix])
        else:
            for name, nets in zip(names, chain_nets(prefix, len(names))):
                topology[name] = ("rppd", nets)
    try:
        sizes = place.read_devices(path, CELL, PORTS, topology, PCELLS)
    except place.SizesError as error:
        fail(str(error))

    # check what the floorplan needs
    for prefix in UNITS:
        for name in groups[prefix]:
            if sizes[name]["nx"] != 1 or sizes[name]["m"] != 1:
                fail(f"{name} must be one npn13G2 unit with nx = 1 and m = 1 to sit in the array")
    columns, rows = parts.choose_grid(len(groups["Q1"]) + len(groups["Q2"]))
    ring = parts.dummy_count(columns, rows, "ring")
    if len(groups["QD"]) != ring:
        fail(f"sizes file {path} has {len(groups['QD'])} QD_<k> dummies, but the {columns} x {rows} array "
             f"needs a ring of {ring}")
    for prefix in CHAINS:
        first = sizes[groups[prefix][0]]
        for name in groups[prefix]:
            size = sizes[name]
            if size["m"] != 1 or size["b"] != 0:
                fail(f"{name} must be a straight rppd (b = 0) with m = 1")
            if abs(size["w"] - first["w"]) > 1e-6 or abs(size["l"] - first["l"]) > 1e-6:
                fail(f"{name} differs from {groups[prefix][0]}; the segments of a chain must be equal")
            if size["w"] < 0.5 or size["l"] < 0.5:
                fail(f"rppd {name} {size['w']} x {size['l']} um is under the kit's 0.5 um minimum")
    for pair in (("R1", "R2"), ("RS1", "RS2")):
        one, other = (sizes[groups[prefix][0]] for prefix in pair)
        if (one["w"], one["l"]) != (other["w"], other["l"]):
            fail(f"{pair[0]} and {pair[1]} segments must be equal to share one interleaved row")
    for name in ("CC", "C3", "CV", "CO"):
        cap = sizes[name]
        if cap["m"] != 1:
            fail(f"cap_cmim {name} must have m = 1")
        if min(cap["w"], cap["l"]) < 1.14 or cap["w"] * cap["l"] > 5625.0:
            fail(f"cap_cmim {name} {cap['w']} x {cap['l']} um is outside the kit's 1.14 um and 5625 um2 limits")
    return sizes, groups


class Device:
    """One MOS of the sizes file as a MosRow."""

    def __init__(self, name, size):
        model, nets = SINGLES[name]
        self.name = name
        self.kind = PCELLS[model]
        self.fingers = size["ng"] * size["m"]
        self.finger_width = place.snap(size["w"] / size["ng"])
        self.length = place.snap(size["l"])
        self.nets = {"S": nets["s"], "D": nets["d"], "G": nets["g"]}
        self.width = self.fingers * (self.length + 0.38) + 0.30

    def place(self, canvas, x, y):
        self.row = place.MosRow(canvas, self.kind, self.fingers, self.finger_width, self.length, x, y)
        if abs(self.row.length - self.width) > 0.011:
            fail(f"{self.kind} PCell drew {self.name} {self.row.length:.3f} um long where {self.width:.3f} um "
                 f"was planned")
        return self.row

    def strap(self, canvas, buses):
        row = self.row
        row.strap(canvas, {role: buses[role] for role in ("S", "D")}, min(STRAP, row.pitch - 0.3))


class Floorplan:
    def __init__(self, canvas, sizes, groups):
        self.canvas = canvas
        self.sizes = sizes
        self.groups = groups
        self.wires = parts.Wires(canvas)
        self.report = []
        self.devices = {name: Device(name, sizes[name]) for name, (model, _) in SINGLES.items() if model in PCELLS}
        self.content_x = RING_WIDTH + RING_GAP
        self.content_y = RING_WIDTH + RING_GAP

    def draw(self):
        self.place_core()
        self.place_mirror()
        self.place_band()
        self.place_strip()
        self.place_start()
        self.place_caps()
        self.route_channel()
        self.draw_ring()

    # helpers

    def lane_to(self, x, y, width=LANE):
        """Via from the end of a Metal4 line at (x, y) up to a Metal5 lane there."""
        self.wires.via("Metal4", x - width / 2, y - LANE / 2, x + width / 2, y + LANE / 2)

    def drop(self, net, x, lane_y, bus, lower="Metal3"):
        """Metal4 from a Metal5 lane to a bus on lower, with vias at both ends."""
        self.wires.vline("Metal4", net, x, min(lane_y - LANE / 2, bus[0]), max(lane_y + LANE / 2, bus[1]), LANE)
        self.wires.via("Metal4", x - LANE / 2, lane_y - LANE / 2, x + LANE / 2, lane_y + LANE / 2)
        self.wires.via(lower, x - LANE / 2, bus[0], x + LANE / 2, bus[1])

    # npn core and emitter row

    def place_core(self):
        canvas = self.canvas
        groups = self.groups
        unit = self.sizes[groups["R1"][0]]
        slots = [None] + parts.interleave({"R1": len(groups["R1"]), "R2": len(groups["R2"])}) + [None]
        chains = {"R1": parts.Chain("e2", "ve"), "R2": parts.Chain("ve", "GND")}
        row = parts.ResistorRow(canvas, unit["w"], unit["l"], slots, chains, "GND")

        # place the array over the emitter row and two collection lanes
        row_bottom = self.content_y
        lanes_low = row_bottom + row.height + LANE_SPACE
        lanes = {"ve": lanes_low + LANE / 2, "e2": lanes_low + LANE_PITCH + LANE / 2}
        units = parts.centroid_rows({"Q1": len(groups["Q1"]), "Q2": len(groups["Q2"])})
        array = parts.NpnArray(canvas, units, {"Q1": UNITS["Q1"], "Q2": UNITS["Q2"]}, "ring", UNITS["QD"]["c"],
                               self.content_x, lanes_low + LANE_PITCH + LANE + 0.8)
        array.draw()
        self.array = array
        self.report.append(f"npn array {array.columns} x {array.rows} units in a ring of dummies, "
                           f"{array.right - array.left:.2f} x {array.top - array.bottom:.2f} um, Q1 (1) among "
                           f"Q2 (2):")
        self.report += ["  " + line for line in array.report({"Q1": "1", "Q2": "2"})]
        for net, x in array.spines.items():
            box = (x - parts.SPINE / 2, array.spine_low, x + parts.SPINE / 2, array.spine_high)
            self.wires.shapes["Metal4"].append((net, box))

        # centre the emitter row under the array
        row.place(place.snap((array.left + array.right - row.width) / 2), row_bottom)
        row.draw()
        self.report.append(f"emitter row {''.join('D' if slot is None else slot[1] for slot in slots)} "
                           f"(1 = R1, 2 = R2, D = dummy)")

        # take the ends to their lanes and the ground ends down to the ring
        def target(net, x):
            return RING_WIDTH / 2 if net == "GND" else lanes[net]

        for net, x, y, width in self.terminal_lines(row, target):
            if net == "GND":
                continue
            spine = array.spines[net]
            self.wires.via("Metal3", x - width / 2, y - LANE / 2, x + width / 2, y + LANE / 2)
            self.wires.hline("Metal3", net, y, min(x - width / 2, spine - parts.SPINE / 2),
                             max(x + width / 2, spine + parts.SPINE / 2), LANE)
        for net in ("ve", "e2"):
            x, y = array.spines[net], lanes[net]
            self.wires.rect("Metal4", net, x - parts.SPINE / 2, y - LANE / 2, x + parts.SPINE / 2, array.spine_low)
            self.wires.via("Metal3", x - parts.SPINE / 2, y - LANE / 2, x + parts.SPINE / 2, y + LANE / 2)

        # bring the dummy ring out to its riser inside the left side of the guard ring
        bar = array.pins[(0, array.rows + 1)]["B"]
        middle = (bar[1] + bar[3]) / 2
        canvas.rect("Metal1", DUMMY_RISER, bar[1], array.x(0), bar[3])
        self.riser_foot = (DUMMY_RISER - LANE / 2, middle - LANE / 2, DUMMY_RISER + LANE / 2, middle + LANE / 2)
        self.wires.stack("Metal1", "Metal4", "VRECT", *self.riser_foot)

    def terminal_lines(self, row, target):
        """Metal4 from every end of a row to the y that target gives for its net; returns (net, x, y, width)."""
        ends = []
        heads = {(round(head[0], 3), side): net for net, head, side in row.terminals}
        other = {"top": "bottom", "bottom": "top"}
        jogs = 0
        for net, head, side in row.terminals:
            pad = row.lift(head)
            x = (pad[0] + pad[2]) / 2
            width = min(LANE, pad[2] - pad[0])
            y = target(net, x)
            for metal in ("Metal2", "Metal3"):
                self.wires.shapes[metal].append((net, pad))
            facing = heads.get((round(head[0], 3), other[side]))
            crosses = y > pad[3] if side == "bottom" else y < pad[1]
            if facing not in (None, net) and crosses:
                # step out past the row's left end, since the far end of a single unit is taken by the other net
                jog = row.bottom - LANE if side == "bottom" else row.top + LANE
                side_x = row.left - 0.6 - jogs * TRACK_PITCH
                jogs += 1
                self.wires.rect("Metal4", net, x - width / 2, min(pad[1], jog - LANE / 2), x + width / 2,
                                max(pad[3], jog + LANE / 2))
                self.wires.via("Metal3", x - width / 2, jog - LANE / 2, x + width / 2, jog + LANE / 2)
                self.wires.hline("Metal3", net, jog, side_x - LANE / 2, x + width / 2, LANE)
                self.wires.via("Metal3", side_x - LANE / 2, jog - LANE / 2, side_x + LANE / 2, jog + LANE / 2)
                pad = (side_x - LANE / 2, jog - LANE / 2, side_x + LANE / 2, jog + LANE / 2)
                x, width = side_x, LANE
            self.wires.rect("Metal4", net, x - width / 2, min(pad[1], y - LANE / 2), x + width / 2,
                            max(pad[3], y + LANE / 2))
            ends.append((net, x, y, width))
        return ends

    def substrate_tap(self, x1, y1, x2, y2):
        """p+ tap to the substrate, bridged without contacts to the left side of the guard ring."""
        place.tap_strip(self.canvas, x1, y1, x2, y2, p_type=True)
        for layer in ("Activ", "Metal1"):
            self.canvas.rect(layer, RING_WIDTH / 2, y1, x1, y2)
        self.canvas.rect("pSD", RING_WIDTH / 2, y1 - 0.1, x1, y2 + 0.1)

    # cascodes and mirror

    def place_mirror(self):
        canvas = self.canvas
        wires = self.wires
        array = self.array
        devices = self.devices
        cascodes = [devices["MC1"], devices["MC2"]]
        mirror = [devices[name] for name in ("MP1", "MP2", "MP3", "MP4")]

        # plan x along the mirror row, each cascode centred under its mirror device
        gaps = {"MP1": 2.4, "MP2": 2.6, "MP3": 2.2}
        x = self.content_x + 0.5 + WELL_MARGIN
        for device in mirror:
            device.x = place.snap(x)
            x += device.width + gaps.get(device.name, 0.0)
        for cascode, top in zip(cascodes, mirror):
            cascode.x = place.snap(top.x + (top.width - cascode.width) / 2)
        self.mirror_right = mirror[-1].x + mirror[-1].width

        # plan y
        y_cascode = place.snap(array.top + 0.8 + TAP_HEIGHT + 0.3 + BUS_FAR)
        cascode_top = y_cascode + max(device.finger_width for device in cascodes)
        drain_bus = (cascode_top + BUS_NEAR, cascode_top + BUS_NEAR + BUS_HEIGHT)
        y_mirror = place.snap(cascode_top + ROW_GAP)
        mirror_top = y_mirror + max(device.finger_width for device in mirror)
        source_bus = (mirror_top + BUS_FAR, mirror_top + BUS_FAR + BUS_HEIGHT)
        collector_bus = (y_cascode - BUS_FAR - BUS_HEIGHT, y_cascode - BUS_FAR)
        self.drain_bus, self.source_bus = drain_bus, source_bus

        # place the rows
        for device in cascodes:
            device.place(canvas, device.x, y_cascode)
            device.strap(canvas, {"S": collector_bus, "D": drain_bus})
        for device in mirror:
            device.place(canvas, device.x, y_mirror)
            device.strap(canvas, {"S": source_bus, "D": drain_bus})

        # gate both cascodes from one stack between them
        mc1, mc2 = cascodes
        stack = (mc1.row.x1 + 1.0, mc1.row.x1 + 1.0 + STACK_WIDTH)
        pad = mc1.row.gate(canvas, "bottom", stack, metal="Metal3")
        parts.gate_bar(canvas, mc2.row, "bottom", stack[1])
        self.vcasc_gate = (stack, pad)
        for metal in ("Metal2", "Metal3"):
            wires.shapes[metal].append(("vcasc", (stack[0], pad[0], stack[1], pad[1])))

        # gate MP1 and MP2 from the d1 stack, MP3 from the x stack and MP4 from its own
        mp1, mp2, mp3, mp4 = mirror
        d1_stack = (mp1.row.x1 + gaps["MP1"] / 2 - STACK_WIDTH / 2, mp1.row.x1 + gaps["MP1"] / 2 + STACK_WIDTH / 2)
        x_stack = (mp2.row.x1 + gaps["MP2"] / 2 - STACK_WIDTH / 2, mp2.row.x1 + gaps["MP2"] / 2 + STACK_WIDTH / 2)
        mp4_stack = (mp3.row.x1 + gaps["MP3"] / 2 - STACK_WIDTH / 2, mp3.row.x1 + gaps["MP3"] / 2 + STACK_WIDTH / 2)
        pads = {
            "MP1": mp1.row.gate(canvas, "top", d1_stack, metal="Metal4"),
            "MP2": None,
            "MP3": mp3.row.gate(canvas, "top", x_stack, metal="Metal3"),
            "MP4": mp4.row.gate(canvas, "top", mp4_stack, metal="Metal4"),
        }
        parts.gate_bar(canvas, mp2.row, "top", d1_stack[1])
        del pads["MP2"]
        for name, stack_x, net in (("MP1", d1_stack, "d1"), ("MP3", x_stack, "x"), ("MP4", mp4_stack, "d1")):
            low, high = pads[name]
            for metal in ("Metal2", "Metal3", "Metal4") if net == "d1" else ("Metal2", "Metal3"):
                wires.shapes[metal].append((net, (stack_x[0], low, stack_x[1], high)))

        # run d1 from the diode stack down to the drain bus and across to the MP4 stack
        line_low = max(pad[0] for pad in pads.values())
        line_high = line_low + 2 * place.MosRow.PAD
        for name, stack_x in (("MP1", d1_stack), ("MP4", mp4_stack)):
            wires.rect("Metal4", "d1", stack_x[0], pads[name][0], stack_x[1], line_high)
        wires.rect("Metal4", "d1", d1_stack[0], line_low, mp4_stack[1], line_high)
        wires.rect("Metal4", "d1", d1_stack[0], drain_bus[0], d1_stack[1], pads["MP1"][1])
        wires.via("Metal3", d1_stack[0], drain_bus[0], d1_stack[1], drain_bus[1])

        # run x from MP3's gate stack down to the drain bus
        wires.rect("Metal3", "x", x_stack[0], drain_bus[0], x_stack[1], pads["MP3"][1])

        # draw the drain bus in pieces: d1, x, vbg and vcasc
        left = min(mp1.row.x0, mc1.row.x0) - 0.1
        wires.rect("Metal3", "d1", left, drain_bus[0], d1_stack[1], drain_bus[1])
        wires.rect("Metal3", "x", min(mp2.row.x0, mc2.row.x0) - 0.1, drain_bus[0], x_stack[1], drain_bus[1])
        wires.rect("Metal3", "vbg", mp3.row.x0 - 0.1, drain_bus[0], mp3.row.x1 + 0.1, drain_bus[1])
        self.vcasc_drain = (mp4.row.x0 - 0.1, drain_bus[0], mp4.row.x1 + 0.1, drain_bus[1])
        self.x_stack = x_stack

        # draw the source bus pieces and the collector bus pieces
        self.sources = {}
        for device in mirror:
            box = (device.row.x0 - 0.1, source_bus[0], device.row.x1 + 0.1, source_bus[1])
            wires.rect("Metal3", device.nets["S"], *box)
            self.sources[device.nets["S"]] = box
        c1, c2 = array.spines["c1"], array.spines["c2"]
        wires.rect("Metal3", "c1", c1 - parts.SPINE / 2, collector_bus[0], mc1.row.x1 + 0.1, collector_bus[1])
        wires.rect("Metal3", "c2", mc2.row.x0 - 0.1, collector_bus[0], c2 + parts.SPINE / 2, collector_bus[1])
        for net, x in (("c1", c1), ("c2", c2)):
            wires.rect("Metal4", net, x - parts.SPINE / 2, array.spine_high, x + parts.SPINE / 2, collector_bus[1])
            wires.via("Metal3", x - parts.SPINE / 2, collector_bus[0], x + parts.SPINE / 2, collector_bus[1])

        # tie the substrate under the cascodes to the left side of the guard ring
        tap_high = collector_bus[1] - 0.05
        tap_low = tap_high - TAP_HEIGHT
        self.substrate_tap(RING_WIDTH + 0.4, tap_low, mc2.row.x1 + 0.5, tap_high)

        # draw the well, its tap to VRECT and the thick oxide over both rows
        well_left = mp1.row.x0 - WELL_MARGIN
        well_right = mp4.row.x1 + WELL_MARGIN
        tap_low = source_bus[1] + 0.4
        tap_high = tap_low + TAP_HEIGHT
        place.tap_strip(canvas, mp1.row.x0, tap_low, mp4.row.x1, tap_high)
        canvas.vias("Metal1", mp1.row.x0, tap_low, mp4.row.x1, tap_high)
        wires.rect("Metal2", "VRECT", mp1.row.x0, tap_low, mp4.row.x1, tap_high)
        self.well_tap = (mp1.row.x0, tap_low, mp4.row.x1, tap_high)
        self.well_top = tap_high + 0.4
        canvas.rect("NWell", well_left, y_mirror - WELL_MARGIN, well_right, self.well_top)
        canvas.rect("ThickGateOx", min(mc1.row.x0, mp1.row.x0) - OXIDE_MARGIN, y_cascode - 0.52,
                    well_right, mirror_top + OXIDE_MARGIN)
        self.mirror_top = mirror_top
        self.report.append(f"cascodes at y {y_cascode:.2f}, mirror at y {y_mirror:.2f}, "
                           f"mirror row {mp1.row.x0:.2f} to {mp4.row.x1:.2f} um")

    # source resistors over the mirror

    def place_band(self):
        canvas = self.canvas
        wires = self.wires
        groups, sizes = self.groups, self.sizes
        lanes_low = self.source_bus[1] + 0.6
        lane_nets = ["s1", "s2", "s3", "s5", "GND"]
        self.band_lanes = {net: lanes_low + index * LANE_STEP + LANE / 2 for index, net in enumerate(lane_nets)}
        band_bottom = max(self.well_top + 1.0, lanes_low)

        # interleave RS1 and RS2 between dummies, with RS3 and RS5 beside them
        unit = sizes[groups["RS1"][0]]
        slots = [None] + parts.interleave({"RS1": len(groups["RS1"]), "RS2": len(groups["RS2"])}) + [None]
        chains = {"RS1": parts.Chain("VRECT", "s1", reverse=True), "RS2": parts.Chain("VRECT", "s2")}
        rows = [parts.ResistorRow(canvas, unit["w"], unit["l"], slots, chains, "GND")]
        for prefix in ("RS3", "RS5"):
            unit = sizes[groups[prefix][0]]
            rows.append(parts.ResistorRow(canvas, unit["w"], unit["l"], [prefix] * len(groups[prefix]),
                                          {prefix: parts.Chain(*CHAINS[prefix])}, "GND"))
        x = self.devices["MP1"].row.x0 + 2.5
        for row in rows:
            row.place(place.snap(x), band_bottom)
            row.draw()
            x = row.right + 2.0
        self.band_right = rows[-1].right
        self.band_top = max(row.top for row in rows)
        self.bus = (self.band_top + 0.6, self.band_top + 0.6 + 2.0)
        self.report.append(f"source row {''.join('D' if slot is None else slot[2] for slot in slots)} "
                           f"(1 = RS1, 2 = RS2, D = dummy), RS3 and RS5 beside it")

        # take each end up to the VRECT bus or down to its lane
        def target(net, x):
            return self.bus[0] + 0.2 + TAP_HEIGHT / 2 if net == "VRECT" else self.band_lanes[net]

        ends = []
        for row in rows:
            ends += self.terminal_lines(row, target)
        for net, x, y, width in ends:
            if net != "VRECT":
                self.lane_to(x, y, width)

        # tie the well tap up to the bus at both ends of the band
        tap = self.well_tap
        for x in (tap[0] + 0.4, tap[2] - 0.4):
            wires.stack("Metal2", "Metal4", "VRECT", x - 0.3, tap[1], x + 0.3, tap[3])
            wires.vline("Metal4", "VRECT", x, tap[1], self.bus[1], LANE)

        # draw the lanes and drop them onto the mirror sources
        for net in ("s1", "s2", "s3", "s5"):
            y = self.band_lanes[net]
            xs = [x for other, x, _, _ in ends if other == net]
            box = self.sources[net]
            drop = wires.free_x("Metal4", box[0], box[2], box[1], y + LANE / 2, LANE, (box[0] + box[2]) / 2)
            if drop is None:
                fail(f"no room to drop {net} onto its source bus")
            self.drop(net, drop, y, (box[1], box[3]))
            wires.hline("Metal5", net, y, min(xs + [drop]) - LANE / 2, max(xs + [drop]) + LANE / 2, LANE)
            if net == "s3":
                self.s3_lane = (y, max(xs + [drop]))

        # run the dummies' ground lane in from the left side of the ring
        gnd = [x for net, x, _, _ in ends if net == "GND"]
        wires.hline("Metal5", "GND", self.band_lanes["GND"], RING_WIDTH / 2, max(gnd) + LANE / 2, LANE)
        self.vrect_ends = [x for net, x, _, _ in ends if net == "VRECT"]

    # bandgap output resistors beside the array

    def place_strip(self):
        canvas = self.canvas
        wires = self.wires
        array = self.array
        groups, sizes = self.groups, self.sizes
        rows = []
        for prefix in ("RV", "RO"):
            unit = sizes[groups[prefix][0]]
            rows.append(parts.ResistorRow(canvas, unit["w"], unit["l"], [prefix] * len(groups[prefix]),
                                          {prefix: parts.Chain(*CHAINS[prefix])}, "GND"))
        # align the rows on the right, so that RV's vbg end rises clear of RO
        right = array.right + 0.5 + max(row.width for row in rows)
        y = array.bottom
        for row in rows:
            row.place(place.snap(right - row.width), y)
            row.draw()
            y = row.top + 1.0
        self.strip_right = max(row.right for row in rows)
        self.strip_top = y - 1.0

        # plan the vbg hop from the base spine and the VREF landing above it
        self.vbg_hop = place.snap(array.spine_high - 0.6)
        if self.vbg_hop - LANE / 2 < self.strip_top + 0.3:
            fail("the output resistors reach above the npn array; the strip beside it is too short")
        self.vref_pad = (self.vbg_hop + 1.0, self.vbg_hop + 1.0 + PAD)

        def target(net, x):
            if net == "GND":
                return RING_WIDTH / 2
            if net == "VREF":
                return self.vref_pad[1]
            return self.vbg_hop

        ends = []
        for row in rows:
            ends += self.terminal_lines(row, target)
        for net, x, y, width in ends:
            if net == "vbg":
                self.lane_to(x, y, width)
            if net == "VREF":
                self.vref_x = (x + LANE / 2 - PAD, x + LANE / 2)
                self.strip_right = max(self.strip_right, x + LANE / 2)
        spine = array.spines["vbg"]
        self.wires.via("Metal4", spine - parts.SPINE / 2, self.vbg_hop - LANE / 2, spine + parts.SPINE / 2,
                       self.vbg_hop + LANE / 2)
        self.vbg_hop_left = spine - parts.SPINE / 2

    # start-up devices and the weak pull-ups over the VRECT bus

    def place_start(self):
        canvas = self.canvas
        wires = self.wires
        devices = self.devices
        mps, mp5, mpf, ms1, ms2 = (devices[name] for name in ("MPS", "MP5", "MPF", "MS1", "MS2"))

        # plan row A with MPS and MP5 in the VRECT well and MPF in its own
        bus = self.bus
        source = (bus[0] + 1.1, bus[0] + 1.1 + BUS_HEIGHT)
        y_a = place.snap(source[1] + BUS_NEAR)
        gate_stack = (self.content_x + 0.2, self.content_x + 0.2 + STACK_WIDTH)
        x = gate_stack[1] + 0.8 + WELL_MARGIN
        for device in (mps, mp5):
            device.x = place.snap(x)
            x += device.width + 2.0
        mpf.x = place.snap(mp5.x + mp5.width + WELL_MARGIN + WELL_SPACE + WELL_MARGIN)
        top_a = y_a + max(device.finger_width for device in (mps, mp5, mpf))
        shared = (top_a + BUS_FAR, top_a + BUS_FAR + BUS_HEIGHT)
        bottom_bus = source
        for device in (mps, mp5, mpf):
            device.place(canvas, device.x, y_a)
        mps.strap(canvas, {"S": bottom_bus, "D": shared})
        mp5.strap(canvas, {"S": bottom_bus, "D": shared})
        mpf.strap(canvas, {"S": shared, "D": bottom_bus})

        # gate MPS and MP5 from one stack at the left, tied to the ring
        pad = mps.row.gate(canvas, "top", gate_stack, metal="Metal3")
        parts.gate_bar(canvas, mp5.row, "top", mps.row.gates[-1][1])
        wires.rect("Metal3", "GND", RING_WIDTH / 2, pad[0], gate_stack[1], pad[1])
        wires.shapes["Metal2"].append(("GND", (gate_stack[0], pad[0], gate_stack[1], pad[1])))

        # gate MPF from a stack at its right, up to Metal5 for the vbg lane
        mpf_stack = (mpf.row.x1 + 0.6, mpf.row.x1 + 0.6 + STACK_WIDTH)
        mpf_pad = mpf.row.gate(canvas, "top", mpf_stack, metal="Metal5")

        # tie the VRECT well tap and the sources down onto the bus
        tap = (mps.row.x0, bus[0] + 0.2, mp5.row.x1, bus[0] + 0.2 + TAP_HEIGHT)
        place.tap_strip(canvas, *tap)
        wires.stack("Metal1", "Metal4", "VRECT", *tap)
        wires.via("Metal4", *tap)
        wires.rect("Metal3", "VRECT", tap[0], source[0], tap[2], source[1])
        wires.rect("Metal4", "VRECT", tap[0], source[0], tap[2], source[1])
        wires.via("Metal3", tap[0], source[0], tap[2], source[1])
        wires.via("Metal4", tap[0], source[0], tap[2], source[1])
        well_top = top_a + WELL_MARGIN
        canvas.rect("NWell", mps.row.x0 - WELL_MARGIN, tap[1] - 0.4, mp5.row.x1 + WELL_MARGIN, well_top)

        # land VRECT ends on the tap's vias, or on the bus beyond the tap
        for x in self.vrect_ends:
            if tap[0] - LANE / 2 < x < tap[2] + LANE / 2:
                continue
            self.lane_to(x, (tap[1] + tap[3]) / 2)

            # close the notch that an end just beyond the tap would leave
            if min(abs(x - tap[0]), abs(x - tap[2])) < 1.0:
                wires.rect("Metal4", "VRECT", min(x, tap[2]), tap[1], max(x, tap[0]), tap[3])

        # draw MPF's own well with a vcasc tap at its right, and take its drain to the ring
        mpf_tap = (mpf_stack[1] + 0.5, y_a, mpf_stack[1] + 0.5 + TAP_HEIGHT, shared[1])
        canvas.rect("NWell", mpf.row.x0 - WELL_MARGIN, y_a - WELL_MARGIN, mpf_tap[2] + 0.4, well_top)
        place.tap_strip(canvas, mpf_tap[0], mpf_tap[1], mpf_tap[2], top_a)
        canvas.rect("Metal1", mpf_tap[0], top_a, mpf_tap[2], shared[1])
        wires.stack("Metal1", "Metal3", "vcasc", mpf_tap[0], shared[0], mpf_tap[2], shared[1])
        wires.rect("Metal3", "GND", mpf.row.x0 - 0.1, bottom_bus[0], mpf.row.x1 + 0.1, bottom_bus[1])
        self.mpf_drain = (mpf.row.x0 - 0.1, bottom_bus[0], mpf.row.x1 + 0.1, bottom_bus[1])

        # plan row B with MS2 over MPS's drain and MS1 to its left
        y_b = place.snap(shared[1] + BUS_NEAR)
        top_b = y_b + max(device.finger_width for device in (ms1, ms2))
        ground = (top_b + BUS_FAR, top_b + BUS_FAR + BUS_HEIGHT)
        ms2.x = place.snap(mps.row.x1 - ms2.width + 0.0)
        ms1.x = place.snap(ms2.x - 2.6 - ms1.width)
        for device in (ms1, ms2):
            device.place(canvas, device.x, y_b)
            device.strap(canvas, {"S": ground, "D": shared})
        ms1_stack = (ms1.row.x1 + 0.9, ms1.row.x1 + 0.9 + STACK_WIDTH)
        ms1_pad = ms1.row.gate(canvas, "top", ms1_stack, metal="Metal3")
        ms2_stack = (ms2.row.x1 + 0.6, ms2.row.x1 + 0.6 + STACK_WIDTH)
        ms2_pad = ms2.row.gate(canvas, "top", ms2_stack, metal="Metal5")

        # split the shared bus into x, gs and vcasc pieces
        wires.rect("Metal3", "x", ms1.row.x0 - 0.1, shared[0], ms1.row.x1 + 0.1, shared[1])
        self.ms1_drain = (ms1.row.x0 - 0.1, shared[0], ms1.row.x1 + 0.1, shared[1])
        wires.rect("Metal3", "gs", ms1_stack[0], shared[0], mps.row.x1 + 0.1, shared[1])
        wires.rect("Metal3", "gs", ms1_stack[0], shared[0], ms1_stack[1], ms1_pad[1])
        self.vcasc_top = (mp5.row.x1 - 1.0, shared[0], mpf_tap[2], shared[1])
        wires.rect("Metal3", "vcasc", *self.vcasc_top)

        # tie MS1 and MS2 sources to the top of the ring
        wires.rect("Metal3", "GND", ms1.row.x0 - 0.1, ground[0], ms2.row.x1 + 0.1, ground[1])
        self.ground_top = ground
        tap = (ms1.row.x0, ground[1] + 0.3, ms2.row.x1, ground[1] + 0.3 + TAP_HEIGHT)
        place.tap_strip(canvas, *tap, p_type=True)
        canvas.stack("Metal1", "Metal3", *tap)
        self.start_top = tap[3] + 0.1
        self.vbg_gates = [(ms2_stack, ms2_pad), (mpf_stack, mpf_pad)]

        # cover both rows with thick oxide
        canvas.rect("ThickGateOx", mps.row.x0 - OXIDE_MARGIN, y_a - OXIDE_MARGIN, mpf.row.x1 + OXIDE_MARGIN,
                    top_b + 0.52)
        self.start_right = mpf_tap[2] + 0.4
        self.report.append(f"start-up rows at y {y_a:.2f} and {y_b:.2f}")

    # capacitors

    def place_caps(self):
        sizes = self.sizes
        self.channel_left = max(self.mirror_right, self.strip_right, self.start_right,
                                self.band_right) + CHANNEL_SPACE
        tracks = ["vbg", "x", "vcasc"]
        self.tracks = {net: self.channel_left + TRACK / 2 + index * TRACK_PITCH for index, net in enumerate(tracks)}
        self.landing = self.channel_left + len(tracks) * TRACK_PITCH + 0.5
        cap_left = self.landing + PAD + 1.0
        self.cap_left = cap_left

        def plate(name):
            return sizes[name]["w"] + 1.2, sizes[name]["l"] + 1.2

        # stack CV and CC at the bottom, CO in the middle and C3 at the top
        self.caps = {}
        y = RING_WIDTH + PLATE_SPACE
        self.caps["CV"] = place.MimUnit(self.canvas, sizes["CV"]["w"], sizes["CV"]["l"], cap_left + 0.6, y + 0.6)
        cc_left = cap_left + plate("CV")[0] + CAP_GAP
        self.caps["CC"] = place.MimUnit(self.canvas, sizes["CC"]["w"], sizes["CC"]["l"], cc_left + 0.6, y + 0.6)
        y += max(plate("CV")[1], plate("CC")[1]) + CAP_GAP
        self.caps["CO"] = place.MimUnit(self.canvas, sizes["CO"]["w"], sizes["CO"]["l"], cap_left + 0.6, y + 0.6)
        y += plate("CO")[1] + CAP_GAP
        self.caps["C3"] = place.MimUnit(self.canvas, sizes["C3"]["w"], sizes["C3"]["l"], cap_left + 0.6, y + 0.6)
        self.cap_right = max(unit.bottom[2] for unit in self.caps.values())
        self.cap_top = max(unit.bottom[3] for unit in self.caps.values())
        self.ring_top = max(self.start_top + 0.6, self.cap_top + PLATE_SPACE) + RING_WIDTH
        self.ring_right = self.cap_right + PLATE_SPACE + RING_WIDTH
        for name, unit in self.caps.items():
            model, nets = SINGLES[name]
            self.wires.shapes["Metal5"].append((nets["minus"], unit.bottom))
            self.wires.shapes["TopMetal1"].append((nets["plus"], unit.top))

    # channel between the column and the capacitors

    def route_channel(self):
        wires = self.wires
        caps = self.caps
        tracks = self.tracks
        array = self.array

        # run vbg from CC's landing up to the start-up gates
        cc, cv = caps["CC"], caps["CV"]
        landing_y = (cv.top[3] + 2.0, cv.top[3] + 2.0 + PAD)
        self.land("vbg", landing_y, cc.top)
        wires.vline("Metal4", "vbg", tracks["vbg"], landing_y[0], max(pad[1] for _, pad in self.vbg_gates), TRACK)
        wires.hline("Metal5", "vbg", self.vbg_hop, self.vbg_hop_left, tracks["vbg"] + TRACK / 2, LANE)
        wires.via("Metal4", tracks["vbg"] - TRACK / 2, self.vbg_hop - LANE / 2, tracks["vbg"] + TRACK / 2,
                  self.vbg_hop + LANE / 2)

        # drop vbg onto MP3's drain bus
        mp3 = self.devices["MP3"].row
        lane = (self.drain_bus[0] + self.drain_bus[1]) / 2
        x = place.snap((mp3.x0 + mp3.x1) / 2)
        wires.hline("Metal5", "vbg", lane, x - LANE / 2, tracks["vbg"] + TRACK / 2, LANE)
        wires.via("Metal4", tracks["vbg"] - TRACK / 2, lane - LANE / 2, tracks["vbg"] + TRACK / 2, lane + LANE / 2)
        wires.stack("Metal3", "Metal5", "vbg", x - LANE / 2, self.drain_bus[0], x + LANE / 2, self.drain_bus[1])

        # take vbg across to the start-up gates
        for stack, pad in self.vbg_gates:
            y = (pad[0] + pad[1]) / 2
            wires.hline("Metal5", "vbg", y, stack[0], tracks["vbg"] + TRACK / 2, 2 * place.MosRow.PAD)
            wires.via("Metal4", tracks["vbg"] - TRACK / 2, pad[0], tracks["vbg"] + TRACK / 2, pad[1])

        # run c2 onto CC's bottom plate
        spine = array.spines["c2"]
        y = array.spine_low + 0.6
        wires.hline("Metal5", "c2", y, spine - parts.SPINE / 2, cc.bottom[0] + 1.0, LANE)
        wires.via("Metal4", spine - parts.SPINE / 2, y - LANE / 2, spine + parts.SPINE / 2, y + LANE / 2)

        # join vcasc to the cascode gates, MP4's drain, the start-up row and CV
        stack, pad = self.vcasc_gate
        wires.rect("Metal3", "vcasc", stack[0], pad[0], tracks["vcasc"] + TRACK / 2, pad[1])
        drain = self.vcasc_drain
        wires.rect("Metal3", "vcasc", drain[0], drain[1], tracks["vcasc"] + TRACK / 2, drain[3])
        wires.rect("Metal3", "vcasc", self.vcasc_top[2], self.vcasc_top[1], tracks["vcasc"] + TRACK / 2,
                   self.vcasc_top[3])
        cv = caps["CV"]
        cv_landing = (cv.top[1] + 1.0, cv.top[1] + 1.0 + PAD)
        if cv_landing[1] + 1.64 > landing_y[0]:
            fail(f"CV is too short to land vcasc under the vbg strap to CC")
        self.land("vcasc", cv_landing, cv.top)
        low = min(pad[0], cv_landing[0])
        wires.vline("Metal4", "vcasc", tracks["vcasc"], low, self.vcasc_top[3], TRACK)
        for box in ((0, pad[0], 0, pad[1]), drain, self.vcasc_top):
            wires.via("Metal3", tracks["vcasc"] - TRACK / 2, box[1], tracks["vcasc"] + TRACK / 2, box[3])

        # lift x from the drain bus and take it up to MS1's drain
        x_stack = self.x_stack
        lane = place.snap((self.devices["MP2"].row.y0 + self.devices["MP2"].row.y1) / 2)
        wires.stack("Metal3", "Metal5", "x", x_stack[0], lane - LANE / 2, x_stack[1], lane + LANE / 2)
        wires.hline("Metal5", "x", lane, x_stack[0], tracks["x"] + TRACK / 2, LANE)
        wires.via("Metal4", tracks["x"] - TRACK / 2, lane - LANE / 2, tracks["x"] + TRACK / 2, lane + LANE / 2)
        drain = self.ms1_drain
        upper = (drain[1] + drain[3]) / 2
        wires.vline("Metal4", "x", tracks["x"], lane - LANE / 2, upper + LANE / 2, TRACK)
        wires.via("Metal4", tracks["x"] - TRACK / 2, upper - LANE / 2, tracks["x"] + TRACK / 2, upper + LANE / 2)
        x = drain[0] + 0.5
        wires.hline("Metal5", "x", upper, x - LANE / 2, tracks["x"] + TRACK / 2, LANE)
        wires.stack("Metal3", "Metal5", "x", x - LANE / 2, drain[1], x + LANE / 2, drain[3])

        # extend the s3 lane onto C3's bottom plate
        c3 = caps["C3"]
        y, x = self.s3_lane
        wires.hline("Metal5", "s3", y, x, c3.bottom[0] + 1.0, LANE)

        # run the VRECT bus across to C3's top plate
        bus = self.bus
        wires.rect("Metal5", "VRECT", DUMMY_RISER - LANE / 2, bus[0], self.landing + PAD, bus[1])
        self.land("VRECT", bus, c3.top, lower="Metal5")
        self.canvas.label("Metal5", "VRECT", self.content_x, bus[0], self.content_x + 2.0, bus[1])
        tap = self.well_tap
        for x in (tap[0] + 0.4, tap[2] - 0.4):
            self.wires.via("Metal4", x - LANE / 2, bus[0] + 0.2, x + LANE / 2, bus[1] - 0.2)

        # raise the dummy ring onto the bus
        foot = self.riser_foot
        wires.rect("Metal4", "VRECT", foot[0], foot[1], foot[2], bus[1])
        wires.via("Metal4", foot[0], bus[0], foot[2], bus[1])

        # take VREF from the RO end across to CO's top plate
        co = caps["CO"]
        pad = self.vref_pad
        x1, x2 = self.vref_x
        wires.stack("Metal4", "TopMetal1", "VREF", x1, pad[0], x2, pad[1])
        wires.rect("TopMetal1", "VREF", x1, pad[0], co.top[0] + 1.0, pad[1])
        self.canvas.label("TopMetal1", "VREF", x1, pad[0], x2, pad[1])

        # tie CV's and CO's bottom plates and MPF's drain to the ring
        wires.rect("Metal5", "GND", cv.bottom[0], RING_WIDTH / 2, cv.bottom[2], cv.bottom[1] + 1.0)
        wires.rect("Metal5", "GND", co.bottom[2] - 1.0, co.bottom[1], self.ring_right - RING_WIDTH / 2, co.bottom[3])
        drain = self.mpf_drain
        x = drain[0] + 0.4
        wires.vline("Metal4", "GND", x, drain[1], self.ring_top - RING_WIDTH / 2, LANE)
        wires.via("Metal3", x - LANE / 2, drain[1], x + LANE / 2, drain[3])

    def land(self, net, span, plate, lower="Metal4"):
        """Stack from a channel line up to TopMetal1 beside the channel and a strap onto a top plate."""
        x1, x2 = self.landing, self.landing + PAD
        track = self.tracks.get(net)
        if lower == "Metal4":
            middle = (span[0] + span[1]) / 2
            self.wires.hline("Metal5", net, middle, track - TRACK / 2, x2, LANE)
            self.wires.via("Metal4", track - TRACK / 2, middle - LANE / 2, track + TRACK / 2, middle + LANE / 2)
            self.wires.stack("Metal5", "TopMetal1", net, x1, span[0], x2, span[1])
        else:
            self.wires.stack("Metal5", "TopMetal1", net, x1, span[0], x2, span[1])
        self.wires.rect("TopMetal1", net, x1, span[0], plate[0] + 1.0, span[1])

    # guard ring

    def draw_ring(self):
        canvas = self.canvas
        right = self.ring_right
        top = self.ring_top
        place.guard_ring(canvas, 0.0, 0.0, right, top, RING_WIDTH, tie_metal="Metal5")

        # tie the other three sides up to Metal5, keeping their vias off the bottom side's
        inset = RING_WIDTH + 0.3
        for x1, x2 in ((0.0, RING_WIDTH), (right - RING_WIDTH, right)):
            for metal in place.METALS[1:5]:
                canvas.rect(metal, x1, 0.0, x2, top)
            parts.join(canvas, "Metal1", "Metal5", x1, inset, x2, top - inset)
        canvas.stack("Metal1", "Metal5", inset, top - RING_WIDTH, right - inset, top)
        for metal in place.METALS[1:5]:
            canvas.rect(metal, 0.0, top - RING_WIDTH, right, top)
        canvas.label("Metal5", "GND", 0.0, 0.0, 2.0, RING_WIDTH)

        # run the start-up row's ground bus up into the ring
        ground = self.ground_top
        x = self.devices["MS1"].row.x0 - 0.1
        canvas.rect("Metal3", x, ground[0], x + 1.0, top)
        self.report.append(f"guard ring {right:.2f} x {top:.2f} um")


def main():
    started = time.time()
    arguments = globals()
    gds_path = arguments.get("gds")
    if not gds_path:
        fail("no output given (use -rd gds=PATH)")
    sizes_path = arguments.get("sizes")
    try:
        sizes, groups = read_sizes(sizes_path)
        print(f"bandgap: sizes from {sizes_path}")
        canvas = place.Canvas(CELL)
        floorplan = Floorplan(canvas, sizes, groups)
        floorplan.draw()
    except parts.LayoutError as error:
        fail(str(error))
    for line in floorplan.report:
        print(f"bandgap: {line}")
    canvas.write(gds_path)
    box = canvas.top.dbbox()
    print(f"bandgap: wrote {gds_path}")
    print(f"bandgap: bounding box {box.width():.2f} x {box.height():.2f} um, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), {box.area():.0f} um2")
    print(f"bandgap: drawn in {time.time() - started:.1f} s")


main()
