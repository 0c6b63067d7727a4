# Guard-ring layout check

import argparse
import sys

try:
    import klayout.db as db
except ImportError as error:
    print("guard_ring: FAIL cannot import klayout.db: {}".format(error))
    sys.exit(1)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

# Metals and vias in stacking order, from Metal1 up
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
         "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")

# Only the text purpose is read for net names, because the kit's LVS takes
# labels from datatype 25 alone. Labels on drawing or pin purposes are named
# in the failure message so that the cause is obvious.
TEXT_DATATYPE = 25
IGNORED_TEXT_DATATYPES = (0, 2)

RING_LAYERS = ("Activ", "pSD", "Metal1")
REQUIRED_LAYERS = ("Activ", "pSD", "Cont", "Metal1")

# Ring contacts are packed at 0.34 um pitch (Cnt.a 0.16 plus Cnt.b 0.18), so
# a bare run longer than 2 um means a dropped row or a cut in the ring. The
# kit's own latch-up limit (LU.d1, 6 um of tie Activ beyond a contact) is too
# loose for a ring that must collect the switching current all along it.
MAX_BARE_RUN_UM = 2.0


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):

    def error(self, message):
        print("{}: FAIL {}".format(self.prog, message))
        sys.exit(1)


# Shared layout access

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


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def top_texts(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Texts()
    return db.Texts(cell.shapes(index))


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
    print("{}: pass {}".format(name, summary))
    return 0


# Guard ring

def loops(region, gates):
    """Every polygon of region that has a hole, with the gates its holes hold."""
    found = []
    for polygon in region.each_merged():
        if polygon.holes() == 0:
            continue
        shape = db.Region(polygon)
        interior = db.Region(db.Polygon(list(polygon.each_point_hull()))) - shape
        found.append((shape, interior, gates.inside(interior).count()))
    return found


def closes_around(region, gates):
    total = gates.count()
    return any(held == total for _, _, held in loops(region, gates))


def p_tap(layers, names):
    band = (layers["Activ"] | layers["pSD"] | layers["Metal1"]) - layers["GatPoly"] - layers["NWell"]
    for name in names:
        band = band & layers[name]

    # Keep rings that meet only at a corner point open
    band.min_coherence = True
    return band


def open_layers(layers, gates):
    """Ring layers that break the loop, or else every layer open on its own."""
    culprits = []
    for name in RING_LAYERS:
        others = [other for other in RING_LAYERS if other != name]
        if closes_around(p_tap(layers, others), gates):
            culprits.append(name)
    if culprits:
        return culprits
    return [name for name in RING_LAYERS if not closes_around(p_tap(layers, [name]), gates)]


def ground_net(layout, cell, ring):
    conductors = [flat_region(layout, cell, name) for name in STACK]
    net = [db.Region() for _ in STACK]
    net[0] = conductors[0].overlapping(ring)

    # Flood the ring's net through the stack until it stops growing
    changed = True
    while changed:
        changed = False
        for level in range(len(STACK)):
            reach = net[level].dup()
            if level > 0:
                reach += net[level - 1]
            if level + 1 < len(STACK):
                reach += net[level + 1]
            grown = conductors[level].overlapping(reach)
            if grown.count() != net[level].count():
                net[level] = grown
                changed = True
    return dict(zip(STACK, net))


def ground_failures(layout, cell, ring, ground):
    net = ground_net(layout, cell, ring)

    # Collect the labels on the ring's net and the stray ground labels
    names = set()
    tied_on = None
    stray = []
    for name in STACK[::2]:
        labels = top_texts(layout, cell, LAYERS[name][0], TEXT_DATATYPE)
        on_net = labels.interacting(net[name])
        names.update(label.string for label in on_net.each())
        if tied_on is None and on_net.with_text(ground, False).count():
            tied_on = name

        # Take every label as stray when the net has no shapes on this metal,
        # because Texts.not_interacting returns nothing for an empty region.
        apart = labels if net[name].is_empty() else labels.not_interacting(net[name])
        for label in apart.with_text(ground, False).each():
            stray.append("{} at {}".format(name, where(layout, label.bbox().center())))

    # Refuse a ring net that also carries another signal
    failures = []
    others = sorted(names - {ground})
    if others:
        failures.append("ring net also carries label {}, so it is shorted or mislabelled".format(
            ", ".join(others)))
    if tied_on:
        return failures, tied_on
    if stray:
        failures.append("ring Metal1 is not connected to the {} label ({})".format(
            ground, ", ".join(stray)))
        return failures, None

    # Explain where a label with the right name was put instead
    hints = []
    for name in STACK[::2]:
        layer = LAYERS[name][0]
        for datatype in IGNORED_TEXT_DATATYPES:
            if top_texts(layout, cell, layer, datatype).with_text(ground, False).count():
                hints.append("found on {}/{}, which is not the text purpose".format(layer, datatype))
        index = layout.find_layer(layer, TEXT_DATATYPE)
        if index is not None and db.Texts(cell.begin_shapes_rec(index)).with_text(ground, False).count():
            hints.append("found on {} in a subcell".format(name))
    hint = " ({})".format("; ".join(hints)) if hints else ""
    failures.append("no {} label on a metal text layer (datatype {}) in top cell {}{}".format(
        ground, TEXT_DATATYPE, cell.name, hint))
    return failures, None


def check_guard_ring(path, cell_name, ground):
    layout, cell = load_cell(path, cell_name)
    layers = {name: flat_region(layout, cell, name) for name in LAYERS}

    # Require every ring layer and at least one MOS
    failures = []
    for name in REQUIRED_LAYERS:
        if layers[name].is_empty():
            failures.append("no shapes on {} ({}/{}) in {}".format(name, *LAYERS[name], cell_name))
    gates = (layers["GatPoly"] & layers["Activ"]).merged()
    if gates.is_empty():
        failures.append("no MOS (GatPoly over Activ) in {}".format(cell_name))
    if failures:
        return failures, None

    # Find the closed p+ ring that holds the most gates
    total = gates.count()
    candidates = loops(p_tap(layers, RING_LAYERS), gates)
    if not candidates:
        culprits = open_layers(layers, gates)
        if culprits:
            return ["ring is open in {} in {}".format(", ".join(culprits), cell_name)], None
        return ["no closed ring of Activ, pSD and Metal1 outside NWell in {}".format(cell_name)], None
    ring, interior, held = max(candidates, key=lambda item: (item[2], item[0].area()))
    if held < total:
        outside = gates.not_inside(interior)
        first = next(outside.each())
        failures.append("{} of {} MOS outside the ring in {} (one at {})".format(
            total - held, total, cell_name, where(layout, first.bbox().center())))

    # Require contacts all along the ring
    contacts = layers["Cont"].inside(ring)
    reach = int(round(MAX_BARE_RUN_UM / 2 / layout.dbu))
    covered = contacts.sized(reach) & ring
    held_gates = gates.inside(interior)
    if contacts.is_empty():
        failures.append("no Cont on the ring in {}".format(cell_name))
    elif not closes_around(covered, held_gates):
        bare = (ring - contacts.sized(reach)).bbox()
        failures.append("ring has a run longer than {} um without Cont, within {} to {}".format(
            MAX_BARE_RUN_UM, where(layout, bare.p1), where(layout, bare.p2)))

    # Trace the ring to the ground label
    ground_failure, label_layer = ground_failures(layout, cell, ring, ground)
    failures.extend(ground_failure)
    if failures:
        return failures, None

    box = ring.bbox()
    summary = "{} ring {:.2f} x {:.2f} um, {} MOS inside, tied to {} on {}".format(
        cell_name, um(layout, box.width()), um(layout, box.height()), held, ground, label_layer)
    return [], summary


def main(argv=None):
    parser = Parser(prog="guard_ring", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ground", default="GND")
    args = parser.parse_args(argv)

    try:
        failures, summary = check_guard_ring(args.gds, args.cell, args.ground)
    except CheckError as error:
        failures, summary = [str(error)], None
    except Exception as error:
        first = (str(error).splitlines() or [""])[0]
        failures, summary = ["internal error {}: {}".format(type(error).__name__, first)], None
    return report("guard_ring", failures, summary)


if __name__ == "__main__":
    sys.exit(main())
