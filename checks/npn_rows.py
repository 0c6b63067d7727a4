# npn row and dummy check

import argparse
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    print("npn_rows: FAIL cannot import klayout.db: {}".format(error))
    sys.exit(1)

LAYERS = {
    "Cont": (6, 0),
    "nSDBlock": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "EmWind": (33, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# Metals and vias in stacking order, from Metal1 up
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

TEXT_DATATYPE = 25

# Metal purposes that the kit's LVS adds to or cuts from the drawing
FILL_DATATYPE = 22
SLIT_DATATYPE = 24
RESISTOR_DATATYPE = 29

# Match the kit's npn13G2 and its numbered variants (npn13G2$1) but not the
# other two npn PCells, npn13G2L and npn13G2V, which are different devices.
UNIT_NAME = re.compile(r"npn13G2(?![LV])")

# Emitter window of one npn13G2 finger, used to tell a flattened npn13G2
# from the other devices that carry the TRANS marker
EMITTER_UM = (0.07, 0.90)

# Origins within this spread in y share a row. Arrays are placed on the 5 nm
# grid, so a real row has no spread and ten grid steps is already another row.
ROW_TOLERANCE_UM = 0.05

TERMINALS = (("C", "collector contact"), ("B", "base contact"), ("E", "emitter window"))


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):

    def error(self, message):
        print("{}: FAIL {}".format(self.prog, message))
        sys.exit(1)


class Device:

    def __init__(self, origin, seeds, flattened):
        self.origin = origin
        self.seeds = seeds
        self.flattened = flattened
        self.nets = {}
        self.problems = []

    @property
    def dummy(self):
        return not self.problems and len(set(net.cluster_id for net in self.nets.values())) == 1


# Layout access

def load_cell(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read GDS {}: {}".format(path, error))

    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError("cell {} not in {}".format(cell_name, path))
    return layout, cell


def region_of(layout, cell, name, skip=()):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index)
    if skip:
        shapes.unselect_cells(list(skip))
    return db.Region(shapes)


def conductor(layout, cell, name):
    """One layer of the stack as the kit's LVS connects it."""
    shapes = region_of(layout, cell, name)
    if "Metal" not in name:
        return shapes
    layer = LAYERS[name][0]
    extra = {}
    for datatype in (FILL_DATATYPE, SLIT_DATATYPE, RESISTOR_DATATYPE):
        index = layout.find_layer(layer, datatype)
        extra[datatype] = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
    return (shapes + extra[FILL_DATATYPE]) - extra[SLIT_DATATYPE] - extra[RESISTOR_DATATYPE]


def count(number, singular, plural=None):
    return "{} {}".format(number, singular if number == 1 else plural or singular + "s")


def um(layout, value):
    return value * layout.dbu


def where(layout, point):
    return "({:.3f}, {:.3f}) um".format(um(layout, point.x), um(layout, point.y))


def report(name, failures, summary):
    if not failures and not summary:
        failures = ["no result"]
    if failures:
        for failure in failures:
            print("{}: FAIL {}".format(name, " ".join(failure.split())))
        return 1
    print("{}: PASS {}".format(name, summary))
    return 0


# Devices

def terminal_seeds(emitters, contacts, blocks):
    """Shapes that tie each terminal to Metal1, in the device's own frame."""
    return {
        "C": contacts.not_interacting(blocks),
        "B": contacts.interacting(blocks),
        "E": emitters,
    }


def placed_devices(layout, cell, units):
    found = []
    cache = {}
    iterator = db.RecursiveInstanceIterator(layout, cell)
    iterator.targets = list(units)
    while not iterator.at_end():
        unit = iterator.inst_cell()

        # Derive the unit's seeds once per PCell variant
        if unit.cell_index() not in cache:
            cache[unit.cell_index()] = terminal_seeds(
                region_of(layout, unit, "EmWind"),
                region_of(layout, unit, "Cont"),
                region_of(layout, unit, "nSDBlock"))
        trans = iterator.trans() * iterator.inst_trans()
        seeds = {name: region.transformed(trans) for name, region in cache[unit.cell_index()].items()}
        found.append(Device(trans.disp.to_p(), seeds, False))
        iterator.next()
    return found


def is_emitter_window(layout, polygon):
    box = polygon.bbox()
    size = sorted((um(layout, box.width()), um(layout, box.height())))
    return polygon.is_box() and all(abs(a - b) < 0.001 for a, b in zip(size, EMITTER_UM))


def flattened_devices(layout, cell, units):
    marks = region_of(layout, cell, "TRANS", units).merged()
    emitters = region_of(layout, cell, "EmWind", units)
    contacts = region_of(layout, cell, "Cont", units)
    blocks = region_of(layout, cell, "nSDBlock", units)

    # Take every TRANS outline that holds npn13G2 emitter windows as one device.
    # Its origin is put at the centre of its windows, which is where the PCell
    # has its origin for Nx = 1.
    found = []
    for mark in marks.each():
        outline = db.Region(mark)
        windows = emitters.inside(outline)
        if windows.is_empty() or not all(is_emitter_window(layout, p) for p in windows.each()):
            continue
        seeds = terminal_seeds(windows, contacts.inside(outline), blocks)
        found.append(Device(windows.bbox().center(), seeds, True))
    return found


# Nets

def extract_nets(layout, cell):
    """Flat netlist of the metal stack, with the top cell's labels as net names."""
    netlist = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {}
    for name in STACK:
        conductors[name] = conductor(layout, cell, name)
        netlist.register(conductors[name], name)
        netlist.connect(conductors[name])
    for lower, upper in zip(STACK, STACK[1:]):
        netlist.connect(conductors[lower], conductors[upper])

    # Read labels from the top cell alone, like the kit's LVS
    for name in STACK[::2]:
        index = layout.find_layer(LAYERS[name][0], TEXT_DATATYPE)
        if index is not None:
            labels = db.Texts(cell.shapes(index))
            netlist.register(labels, name + ".text")
            netlist.connect(conductors[name], labels)
    return netlist, conductors["Metal1"]


def inner_point(polygon):
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def resolve(netlist, metal1, device):
    for key, seed_name in TERMINALS:
        seeds = device.seeds[key]
        if seeds.is_empty():
            device.problems.append("it has no {}".format(seed_name))
            continue

        # Probe Metal1 where it covers each contact or emitter window
        nets = {}
        bare = 0
        for seed in seeds.each():
            covered = (db.Region(seed) & metal1).merged()
            if covered.is_empty():
                bare += 1
                continue
            for part in covered.each():
                net = netlist.probe_net(metal1, inner_point(part))
                if net is None:
                    bare += 1
                else:
                    nets[net.cluster_id] = net
        if bare:
            device.problems.append("no Metal1 over {} of its {} {}s".format(bare, seeds.count(), seed_name))
        elif len(nets) > 1:
            device.problems.append("its {}s are on {} nets ({})".format(
                seed_name, len(nets), ", ".join(sorted(net_name(net) for net in nets.values()))))
        else:
            device.nets[key] = next(iter(nets.values()))


def net_name(net):
    return net.name or "${}".format(net.cluster_id)


def describe(device):
    return ", ".join("{} {}".format(key, net_name(device.nets[key])) for key, _ in TERMINALS)


# Rows

def group_rows(devices, tolerance):
    rows = []
    for device in sorted(devices, key=lambda item: (item.origin.y, item.origin.x)):
        if rows and device.origin.y - rows[-1][0].origin.y <= tolerance:
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda item: item.origin.x) for row in rows]


def row_failures(layout, rows):
    failures = []
    for number, row in enumerate(rows, 1):
        if all(device.dummy for device in row):
            continue
        label = "row {} of {} at y {:.3f} um".format(number, len(rows), um(layout, row[0].origin.y))
        inside = [device for device in row[1:-1] if device.dummy]
        hint = ""
        if inside:
            hint = ", and a dummy sits inside the row at {}".format(
                ", ".join(where(layout, device.origin) for device in inside))
        ends = (("left", row[0]), ("right", row[-1]))
        if len(row) == 1:
            ends = (("left and right", row[0]),)
        for side, device in ends:
            if not device.dummy:
                failures.append("{} has a working npn13G2 ({}) at its {} end at {}, not a dummy{}".format(
                    label, describe(device), side, where(layout, device.origin), hint))
    return failures


def check_npn_rows(path, cell_name):
    layout, cell = load_cell(path, cell_name)
    units = [unit.cell_index() for unit in layout.each_cell() if UNIT_NAME.match(unit.name)]

    # Collect placed and flattened npn13G2
    devices = placed_devices(layout, cell, units) + flattened_devices(layout, cell, units)
    if not devices:
        hint = ""
        if not region_of(layout, cell, "TRANS", units).is_empty():
            hint = " (its TRANS shapes hold no {:.2f} x {:.2f} um emitter window)".format(*EMITTER_UM)
        return ["no npn13G2 in {}{}".format(cell_name, hint)], None

    # Trace every terminal to its net
    netlist, metal1 = extract_nets(layout, cell)
    netlist.extract_netlist()
    for device in devices:
        resolve(netlist, metal1, device)

    # Refuse devices with unresolved terminals before judging the rows
    tolerance = int(round(ROW_TOLERANCE_UM / layout.dbu))
    rows = group_rows(devices, tolerance)
    failures = []
    for number, row in enumerate(rows, 1):
        for device in row:
            for problem in device.problems:
                failures.append("row {} of {}: cannot resolve the terminals of the npn13G2 at {}, {}".format(
                    number, len(rows), where(layout, device.origin), problem))
    if failures:
        return failures, None

    failures = row_failures(layout, rows)
    if failures:
        return failures, None

    # Refuse a cell whose every npn13G2 is shorted, because then the rows
    # hold nothing to protect and the input pair itself is likely shorted
    dummies = sum(device.dummy for device in devices)
    if dummies == len(devices):
        return ["no working npn13G2 in {}, all {} have collector, base and emitter on one net".format(
            cell_name, dummies)], None

    flattened = sum(device.flattened for device in devices)
    summary = "{}: {}, {}, {}".format(cell_name, count(len(rows), "row"),
                                      count(len(devices) - dummies, "working device"),
                                      count(dummies, "dummy", "dummies"))
    if flattened:
        summary += ", {} of the devices flattened".format(flattened)
    return [], summary


def main(argv=None):
    parser = Parser(prog="npn_rows", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)

    try:
        failures, summary = check_npn_rows(args.gds, args.cell)
    except CheckError as error:
        failures, summary = [str(error)], None
    except Exception as error:
        first = (str(error).splitlines() or [""])[0]
        failures, summary = ["internal error {}: {}".format(type(error).__name__, first)], None
    return report("npn_rows", failures, summary)


if __name__ == "__main__":
    sys.exit(main())
