# npn row check layouts

import os
import sys

import klayout.db as db

CELL = "error_amp"
LIBRARY = "SG13_dev"

LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
}

# Unit pitch in nm. The npn13G2 outline is 6.70 x 7.11 um for Nx = 1.
PITCH_X = 7000
PITCH_Y = 8000
WIDE_PITCH_X = 8850

# Bus bands in nm, relative to a row's origins. The PCell's collector Metal1
# spans 1010 to 1250, its base Metal1 -1260 to -1020 and its emitter Metal2
# -785 to 770, so every band below lands on or clears them.
BUSES = {
    "ca": (980, 1280),
    "cb": (1900, 2300),
    "ve": (-300, 300),
    "vb": (-1290, -990),
}
BASE_BOTTOM = -1260
EMITTER_TOP = 770
COLLECTOR_TOP = 1250

SPINES = {"ca": -5000, "cb": -6000, "ve": -7000, "vb": -8000}
VIA = 190
PAD = 300
STRAP = 150
RISER_TOP = 2300

GARBAGE = b"this is not a GDSII stream\x00\x01\x02\x03" * 8

# Rows are listed from the bottom up as (units, offset in pitches). A unit is
# D for a shorted dummy, A or B for a working unit on collector ca or cb, O for
# a dummy with its short left open, H for a dummy shorted from base to emitter
# alone, X for a working unit without collector Metal1 and - for an empty slot.
GOOD = (("DABBAD", 0), ("DBAABD", 0))
LONG = ("DABBAABD", 0)
SHORT = ("DBAD", 2)

CASES = {
    "good": {"rows": GOOD},
    "dummy_deleted_left": {"rows": (("-ABBAD", 0), ("DBAABD", 0))},
    "dummy_deleted_right": {"rows": (("DABBAD", 0), ("DBAAB-", 0))},
    "dummy_swapped": {"rows": (("BADBAD", 0), ("DBAABD", 0))},
    "dummy_opened": {"rows": (("OABBAD", 0), ("DBAABD", 0))},
    "dummy_half_shorted": {"rows": (("DABBAH", 0), ("DBAABD", 0))},
    "dummy_row": {"rows": (("DABBAD", 0), ("DDDDDD", 0))},
    "only_dummies": {"rows": (("DDDDDD", 0),)},
    "unequal_long_below": {"rows": (LONG, SHORT)},
    "unequal_short_below": {"rows": (SHORT, LONG)},
    "unequal_long_below_short_open": {"rows": (LONG, ("DBA-", 2))},
    "unequal_short_below_short_open": {"rows": (("DBA-", 2), LONG)},
    "unequal_long_below_long_open": {"rows": (("-ABBAABD", 0), SHORT)},
    "unequal_short_below_long_open": {"rows": (SHORT, ("-ABBAABD", 0))},
    "row_jog_small": {"rows": GOOD, "jog": 20},
    "row_jog_large": {"rows": GOOD, "jog": 500},
    "wide_units": {"rows": GOOD, "nx": 2},
    "flat_good": {"rows": GOOD, "flat": True},
    "flat_dummy_deleted": {"rows": (("-ABBAD", 0), ("DBAABD", 0)), "flat": True},
    "no_collector_metal": {"rows": (("DAXBAD", 0), ("DBAABD", 0))},
    "no_npn": {"rows": GOOD, "units": False},
    "other_npn_only": {"rows": GOOD, "units": False, "other_npn": True},
    "missing_cell": {"rows": GOOD, "top": "other_cell"},
}


def load_library():
    """Register the kit's SG13_dev PCell library in this process."""
    if LIBRARY in db.Library.library_names():
        return
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's npn13G2 PCell cannot be placed")

    # Add the folders that the kit's autorun macro adds under klayout -zz,
    # because plain Python runs no macros
    root = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    for folder in (os.path.join(root, "python"),
                   os.path.join(root, "python", "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)
    import sg13g2_pycell_lib  # noqa: F401
    if LIBRARY not in db.Library.library_names():
        raise RuntimeError("the kit's python folder under {} registers no {} library".format(root, LIBRARY))


def add_box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top))


def pcell(layout, name, params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError("the {} library has no PCell {}".format(LIBRARY, name))
    return cell


def without_collector_metal(layout, unit):
    """Copy of a unit with the Metal1 over its collector contact removed."""
    copy = layout.create_cell("npn13G2_open")
    copy.copy_shapes(unit)
    metal1 = copy.shapes(layout.layer(*LAYERS["Metal1"]))
    for shape in list(metal1.each()):
        if shape.bbox().bottom >= BUSES["ca"][0]:
            metal1.erase(shape)
    return copy


def wire_unit(layout, cell, kind, x, y):
    # Short a dummy from base to collector, across its emitter
    if kind == "D":
        add_box(layout, cell, "Metal1", x - STRAP, y + BASE_BOTTOM, x + STRAP, y + COLLECTOR_TOP)
        return
    if kind == "H":
        add_box(layout, cell, "Metal1", x - STRAP, y + BASE_BOTTOM, x + STRAP, y + EMITTER_TOP)
        return
    if kind not in "ABX":
        return

    # Drop the emitter onto its bus
    add_box(layout, cell, "Via2", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    # Lift the base onto its bus
    base = (BUSES["vb"][0] + BUSES["vb"][1]) // 2
    add_box(layout, cell, "Via1", x - VIA // 2, y + base - VIA // 2, x + VIA // 2, y + base + VIA // 2)
    add_box(layout, cell, "Metal2", x - PAD, y + BUSES["vb"][0], x + PAD, y + BUSES["vb"][1])
    add_box(layout, cell, "Via2", x - VIA // 2, y + base - VIA // 2, x + VIA // 2, y + base + VIA // 2)

    # Lift the collector onto ca, or up a Metal2 riser onto cb
    low, high = BUSES["ca"]
    middle = (low + high) // 2
    add_box(layout, cell, "Via1", x - VIA // 2, y + middle - VIA // 2, x + VIA // 2, y + middle + VIA // 2)
    if kind == "B":
        top = (BUSES["cb"][0] + BUSES["cb"][1]) // 2
        add_box(layout, cell, "Metal2", x - PAD, y + low, x + PAD, y + RISER_TOP)
        add_box(layout, cell, "Via2", x - VIA // 2, y + top - VIA // 2, x + VIA // 2, y + top + VIA // 2)
    else:
        add_box(layout, cell, "Metal2", x - PAD, y + low, x + PAD, y + high)
        add_box(layout, cell, "Via2", x - VIA // 2, y + middle - VIA // 2, x + VIA // 2, y + middle + VIA // 2)


def wire_buses(layout, cell, rows, pitch):
    top = (len(rows) - 1) * PITCH_Y
    for number, (units, offset) in enumerate(rows):
        y = number * PITCH_Y
        working = [(offset + slot) * pitch for slot, kind in enumerate(units) if kind in "ABX"]
        if not working:
            continue

        # Run each bus from its spine to the last working unit
        for net, (low, high) in BUSES.items():
            spine = SPINES[net]
            add_box(layout, cell, "Metal3", spine - PAD, y + low, max(working) + PAD, y + high)
            middle = y + (low + high) // 2
            add_box(layout, cell, "Via3", spine - VIA // 2, middle - VIA // 2, spine + VIA // 2, middle + VIA // 2)
            if number == 0:
                label = db.Text(net, db.Trans(db.Vector(spine, middle)))
                cell.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(label)

    # Tie the rows together on Metal4 spines
    for net, spine in SPINES.items():
        add_box(layout, cell, "Metal4", spine - PAD, BUSES[net][0], spine + PAD, top + BUSES[net][1])


def build(rows, jog=0, nx=1, flat=False, units=True, other_npn=False, top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    pitch = WIDE_PITCH_X if nx > 1 else PITCH_X

    # Place the units and short the dummies
    unit = pcell(layout, "npn13G2", {"Nx": nx}) if units else None
    bare = None
    if unit and any("X" in kinds for kinds, _ in rows):
        bare = without_collector_metal(layout, unit)
    for number, (kinds, offset) in enumerate(rows):
        for slot, kind in enumerate(kinds):
            if kind == "-":
                continue
            x, y = (offset + slot) * pitch, number * PITCH_Y

            # Lift the third unit of the bottom row off its row when asked
            if jog and number == 0 and slot == 2:
                y += jog
            if unit:
                master = bare if kind == "X" else unit
                cell.insert(db.CellInstArray(master.cell_index(), db.Trans(db.Vector(x, y))))
            wire_unit(layout, cell, kind, x, y)

    # Place an npn13G2L, which must not count as an npn13G2
    if other_npn:
        other = pcell(layout, "npn13G2L", {})
        cell.insert(db.CellInstArray(other.cell_index(), db.Trans(db.Vector(0, -12000))))

    wire_buses(layout, cell, rows, pitch)

    if flat:
        cell.flatten(True)
    return layout


def write_cases(folder):
    """Write every case into folder and return the GDS path of each by name."""
    load_library()
    os.makedirs(folder, exist_ok=True)
    paths = {}
    for name, options in CASES.items():
        path = os.path.join(folder, name + ".gds")
        build(**options).write(path)
        paths[name] = path

    # Write the broken files
    path = os.path.join(folder, "garbage.gds")
    with open(path, "wb") as stream:
        stream.write(GARBAGE)
    paths["garbage"] = path

    path = os.path.join(folder, "truncated.gds")
    with open(paths["good"], "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
    paths["truncated"] = path

    paths["missing_file"] = os.path.join(folder, "missing_file.gds")
    return paths
