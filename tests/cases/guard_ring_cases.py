# Guard-ring check layouts

import os

import klayout.db as db

CELL = "power_osc"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "Metal2.pin": (10, 2),
    "Metal1.text": (8, 25),
}

# Ring outline in nm, with a 0.6 um band of Activ and Metal1
RING = (0, 0, 20000, 14000)
BAND = 600
PSD_OVER_ACTIV = 180
CONTACT = 160
CONTACT_PITCH = 340
GAP_AT = 10000

DEVICES = (("nmos", 4000, 5000), ("nmos", 9000, 5000), ("pmos", 14000, 5000))
OUTSIDE_AT = (24000, 5000)
BARE_FROM = 3620

GARBAGE = b"this is not a GDSII stream\x00\x01\x02\x03" * 8

CASES = {
    "good": {},
    "gap_activ": {"gap": "Activ"},
    "gap_metal1": {"gap": "Metal1"},
    "gap_psd": {"gap": "pSD"},
    "corner_activ": {"corner": "Activ"},
    "shorted_label": {"short": True},
    "floating_label": {"tie": False},
    "label_pin_purpose": {"label_layer": "Metal2.pin"},
    "label_in_subcell": {"label_in_subcell": True},
    "mos_outside": {"outside": True},
    "bare_run_long": {"bare": 20},
    "bare_run_over": {"bare": 6},
    "bare_run_under": {"bare": 5},
    "no_mos": {"devices": False},
    "no_activ": {"drop": "Activ"},
    "no_psd": {"drop": "pSD"},
    "no_cont": {"drop": "Cont"},
    "no_metal1": {"drop": "Metal1"},
    "missing_cell": {"top": "other_cell"},
}


def add_box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(left, bottom, right, top))


def add_band(layout, cell, name, grow, gap=False, corner=False):
    left, bottom, right, top = RING
    left, bottom, right, top = left - grow, bottom - grow, right + grow, top + grow
    width = BAND + 2 * grow

    # Split the bottom side with a single-grid gap when asked
    if gap:
        add_box(layout, cell, name, left, bottom, GAP_AT, bottom + width)
        add_box(layout, cell, name, GAP_AT + 1, bottom, right, bottom + width)
    elif corner:
        add_box(layout, cell, name, left, bottom, right - width, bottom + width)
    else:
        add_box(layout, cell, name, left, bottom, right, bottom + width)
    add_box(layout, cell, name, left, top - width, right, top)
    add_box(layout, cell, name, left, bottom, left + width, top)

    # Let the right side meet the bottom side at one point when asked
    if corner:
        add_box(layout, cell, name, right - width, bottom + width, right, top)
    else:
        add_box(layout, cell, name, right - width, bottom, right, top)


def ring_contacts(bare):
    left, bottom, right, top = RING
    inset = (BAND - CONTACT) // 2
    positions = set()

    # Step contacts along each side on the band's centre line
    for start, end, fixed, vertical in (
            (left, right, bottom, False), (left, right, top - BAND, False),
            (bottom, top, left, True), (bottom, top, right - BAND, True)):
        step = start + inset
        while step + CONTACT <= end - inset:
            positions.add((fixed + inset, step) if vertical else (step, fixed + inset))
            step += CONTACT_PITCH

    # Leave out a row of contacts on the left side when asked, which opens a
    # bare stretch of 0.18 um plus one pitch for each contact left out
    high = BARE_FROM + (bare - 1) * CONTACT_PITCH
    positions = {(x, y) for x, y in positions
                 if not (bare and x < left + BAND and BARE_FROM <= y <= high)}
    return sorted(positions)


def add_device(layout, kind):
    cell = layout.create_cell(kind)
    add_box(layout, cell, "Activ", 0, 0, 2000, 1000)
    add_box(layout, cell, "GatPoly", 775, -200, 1225, 1200)
    add_box(layout, cell, "ThickGateOx", -300, -500, 2300, 1500)
    for x in (200, 1640):
        add_box(layout, cell, "Cont", x, 420, x + CONTACT, 580)
        add_box(layout, cell, "Metal1", x - 70, 350, x + CONTACT + 70, 650)
    if kind == "pmos":
        add_box(layout, cell, "pSD", -180, -180, 2180, 1180)
        add_box(layout, cell, "NWell", -600, -600, 2600, 1600)
    return cell


def build(gap=None, corner=None, short=False, tie=True, label_layer="Metal2.text",
          label_in_subcell=False, outside=False, bare=0, devices=True, drop=None, top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    # Draw the ring
    add_band(layout, cell, "Activ", 0, gap == "Activ", corner == "Activ")
    add_band(layout, cell, "Metal1", 0, gap == "Metal1", corner == "Metal1")
    add_band(layout, cell, "pSD", PSD_OVER_ACTIV, gap == "pSD", corner == "pSD")
    for x, y in ring_contacts(bare):
        add_box(layout, cell, "Cont", x, y, x + CONTACT, y + CONTACT)

    # Place the devices
    if devices:
        masters = {kind: add_device(layout, kind) for kind in ("nmos", "pmos")}
        for number, (kind, x, y) in enumerate(DEVICES):
            if outside and number == len(DEVICES) - 1:
                x, y = OUTSIDE_AT
            cell.insert(db.CellInstArray(masters[kind].cell_index(), db.Trans(db.Vector(x, y))))

    # Strap the ring up to Metal2 and label it
    strap_x = GAP_AT
    if tie:
        add_box(layout, cell, "Via1", strap_x - 95, RING[3] - 395, strap_x + 95, RING[3] - 205)
    add_box(layout, cell, "Metal2", strap_x - 300, RING[3] - BAND + 50, strap_x + 300, RING[3] + 3000)
    label = db.Text("GND", db.Trans(db.Vector(strap_x, RING[3] + 2500)))
    if label_in_subcell:
        holder = layout.create_cell("label_holder")
        holder.shapes(layout.layer(*LAYERS[label_layer])).insert(label)
        cell.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    else:
        cell.shapes(layout.layer(*LAYERS[label_layer])).insert(label)

    # Put a supply label on the ring itself when asked
    if short:
        supply = db.Text("VDD", db.Trans(db.Vector(RING[0] + 5000, RING[1] + BAND // 2)))
        cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(supply)

    # Remove one layer when asked
    if drop:
        layout.clear_layer(layout.layer(*LAYERS[drop]))
    return layout


def write_cases(folder):
    """Write every case into folder and return the GDS path of each by name."""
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
