# Wide-line space and latch-up check

import json
import math
import os
import sys

try:
    import klayout.db as db
except ImportError as error:
    print("kit_rules: FAIL cannot import klayout.db: {}".format(error))
    sys.exit(1)

from guard_ring import CheckError, Parser, load_cell, report  # noqa: E402

LAYERS = {
    "Activ": (1, 0),
    "nSDBlock": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWellBlock": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
}

RULES_FILE = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
RULES_GROUP = "drc_rules"

# Wide-line space rules in report order, as (name, JSON key, metal)
SPACE_RULES = (("M1.e", "M1_e", "Metal1"), ("M1.f", "M1_f", "Metal1")) + tuple(
    ("M{}.{}".format(level, kind), "Mn_" + kind, "Metal{}".format(level))
    for level in range(2, 6) for kind in "ef")

LATCHUP_KEY = "LU_b"
SPACE_TEXT = "Min. space beside a line wider than {} um, over a run of more than {} um, is {} um"
LATCHUP_TEXT = "Max. space from each part of N+Activ outside NWell to a substrate tie is {} um"

# The tie reach is grown with a polygon inscribed in the circle, with a vertex
# on each axis, so it never reaches further than the rule allows
CIRCLE_VERTICES = 256

# Probe depth inside an edge in nm, to ask whether it borders the wide part
PROBE_NM = (1, 5)

MARKERS_SHOWN = 3


# Rules and layout access

def default_rules():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set and no --rules file is given")
    return os.path.join(root, *RULES_FILE)


def load_rules(path):
    try:
        with open(path) as stream:
            data = json.load(stream)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError("cannot read rules JSON {}: {}".format(path, error))
    group = data.get(RULES_GROUP) if isinstance(data, dict) else None
    if not isinstance(group, dict):
        raise CheckError("rules JSON {} has no {} object".format(path, RULES_GROUP))

    # Take every value the check needs, each a positive number
    keys = [LATCHUP_KEY]
    for prefix in sorted(set(key for _, key, _ in SPACE_RULES)):
        keys += [prefix, prefix + "_w", prefix + "_cr"]
    rules = {}
    for key in keys:
        if key not in group:
            raise CheckError("rules JSON {} has no key {}.{}".format(path, RULES_GROUP, key))
        value = group[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise CheckError("key {}.{} in rules JSON {} is {!r}, not a positive number".format(
                RULES_GROUP, key, path, value))
        rules[key] = value
    return rules


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu(layout, value):
    return int(round(value / layout.dbu))


def marker(layout, box):
    return (box.left + box.right) / 2 * layout.dbu, (box.bottom + box.top) / 2 * layout.dbu


def describe(cell_name, rule, text, markers):
    places = ["({:.3f}, {:.3f})".format(x, y) for x, y in sorted(markers, key=lambda point: point[::-1])]
    line = "{} {}: {} of '{}' at {}".format(cell_name, rule, len(places), text, ", ".join(places[:MARKERS_SHOWN]))
    if len(places) > MARKERS_SHOWN:
        line += " and {} more".format(len(places) - MARKERS_SHOWN)
    return line


# Wide-line space

def probe(layout, edge):
    """Thin strip just inside the polygon along edge, which has its interior on the right."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    normal = (dy / length, -dx / length)
    near, far = (max(1, dbu(layout, depth / 1000.0)) for depth in PROBE_NM)
    points = []
    for depth, ends in ((near, (edge.p1, edge.p2)), (far, (edge.p2, edge.p1))):
        for end in ends:
            points.append(db.Point(int(round(end.x + normal[0] * depth)), int(round(end.y + normal[1] * depth))))
    return db.Region(db.Polygon(points))


def wide_space_markers(layout, metal, space, width, run):
    # Open the metal by the width to leave its wide parts
    half = dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Check every space and notch on the merged metal, then keep the pairs
    # that border a wide part. A two-layer separation against the wide part
    # would skip pairs where both lines are wide, because it ignores shapes
    # that overlap.
    pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Euclidian, None, dbu(layout, run) + 1, None)
    markers = []
    for pair in pairs.each():
        if any(not probe(layout, edge).overlapping(wide).is_empty() for edge in (pair.first, pair.second)):
            markers.append(marker(layout, pair.bbox()))
    return markers


# Latch-up

def tie_reach(layout, distance):
    radius = dbu(layout, distance)

    # Truncate toward zero so that no vertex lands outside the circle
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup_parts(layout, cell, distance):
    layers = {name: flat_region(layout, cell, name) for name in ("Activ", "nSDBlock", "pSD", "NWell", "PWellBlock")}
    outside = layers["NWell"] + layers["PWellBlock"]

    # Split Activ outside NWell into N+ and substrate ties
    nactiv = ((layers["Activ"] - layers["pSD"] - layers["nSDBlock"]) - outside).merged()
    ptap = ((layers["Activ"] & layers["pSD"]) - outside).merged()

    # Flag what lies beyond the reach of every tie
    far = nactiv - ptap.minkowski_sum(tie_reach(layout, distance)).merged()
    markers = [marker(layout, part.bbox()) for part in far.merged().each()]
    return markers, nactiv.count(), ptap.count()


def check_kit_rules(path, cell_name, rules_path):
    rules = load_rules(rules_path or default_rules())
    layout, cell = load_cell(path, cell_name)

    # Check wide-line space metal by metal
    failures = []
    metals = {}
    for rule, key, name in SPACE_RULES:
        if name not in metals:
            metals[name] = flat_region(layout, cell, name)
        space, width, run = rules[key], rules[key + "_w"], rules[key + "_cr"]
        markers = wide_space_markers(layout, metals[name], space, width, run)
        if markers:
            failures.append(describe(cell_name, rule, SPACE_TEXT.format(width, run, space), markers))

    # Check tie reach
    distance = rules[LATCHUP_KEY]
    markers, parts, ties = latchup_parts(layout, cell, distance)
    if markers:
        failures.append(describe(cell_name, "LU.b", LATCHUP_TEXT.format(distance), markers))
    if failures:
        return failures, None

    summary = ("{}: wide-line space on Metal1 to Metal5 and LU.b clean, "
               "{} N+Activ parts within {} um of {} substrate ties").format(cell_name, parts, distance, ties)
    return [], summary


def main(argv=None):
    parser = Parser(prog="kit_rules", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rules")
    args = parser.parse_args(argv)

    try:
        failures, summary = check_kit_rules(args.gds, args.cell, args.rules)
    except CheckError as error:
        failures, summary = [str(error)], None
    except Exception as error:
        first = (str(error).splitlines() or [""])[0]
        failures, summary = ["internal error {}: {}".format(type(error).__name__, first)], None
    return report("kit_rules", failures, summary)


if __name__ == "__main__":
    sys.exit(main())
