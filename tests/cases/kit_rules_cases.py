# Wide-line space and latch-up check layouts

import json
import os

import klayout.db as db

CELL = "tile"

LAYERS = {
    "Activ": (1, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
}

KIT_RULES = ("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# pSD and NWell enclosure of Activ in nm
PSD_OVER_ACTIV = 180
NWELL_OVER_ACTIV = 1000

GARBAGE = b"this is not a GDSII stream\x00\x01\x02\x03" * 8


def lines(metal, lower, space, upper, length=2000, shift=0, x=0):
    """Two horizontal lines, sizes in nm, the upper one shifted right by shift."""
    return [
        (metal, (x, 0, x + length, lower)),
        (metal, (x + shift, lower + space, x + shift + length, lower + space + upper)),
    ]


def tap(left, bottom, right, top):
    return [
        ("Activ", (left, bottom, right, top)),
        ("pSD", (left - PSD_OVER_ACTIV, bottom - PSD_OVER_ACTIV, right + PSD_OVER_ACTIV, top + PSD_OVER_ACTIV)),
    ]


def well(left, bottom, right, top):
    margin = NWELL_OVER_ACTIV
    return [("NWell", (left - margin, bottom - margin, right + margin, top + margin))]


# A U-shaped Metal3 polygon with 0.5 um arms 2 um tall and a 0.23 um notch
NOTCH = [(0, 0), (0, 2500), (500, 2500), (500, 500), (730, 500), (730, 2500), (1230, 2500), (1230, 0)]

# Each case is a list of (layer, box in nm) or (layer, point list in nm)
CASES = {
    "m3e_space_023": lines("Metal3", 500, 230, 500),
    "m3e_space_024": lines("Metal3", 500, 240, 500),
    "m3e_run_099": lines("Metal3", 500, 230, 500, shift=1010),
    "m3e_run_100": lines("Metal3", 500, 230, 500, shift=1000),
    "m3e_run_101": lines("Metal3", 500, 230, 500, shift=990),
    "m3e_narrow_038": lines("Metal3", 380, 220, 380),
    "m3e_wide_below": lines("Metal3", 400, 230, 300),
    "m3e_wide_above": lines("Metal3", 300, 230, 400),
    "m3e_plates": [("Metal3", (0, 0, 3400, 2000)), ("Metal3", (3610, 0, 7010, 2000))],
    "m3e_notch": [("Metal3", NOTCH)],
    "m1e_space_021": lines("Metal1", 310, 210, 200),
    "m1e_space_022": lines("Metal1", 310, 220, 200),
    "m1e_narrow_029": lines("Metal1", 290, 210, 290),
    "m5f_space_059": lines("Metal5", 10100, 590, 10100, length=10200),
    "m5f_space_060": lines("Metal5", 10100, 600, 10100, length=10200),
    "m2e_five_pairs": sum((lines("Metal2", 500, 230, 500, x=3000 * k) for k in range(5)), []),
    "two_rules": lines("Metal4", 500, 230, 500, x=5000) + lines("Metal1", 310, 210, 200),
    "lub_axis_199": tap(0, 0, 1000, 1000) + [("Activ", (19900, 0, 20900, 1000))],
    "lub_axis_201": tap(0, 0, 1000, 1000) + [("Activ", (20100, 0, 21100, 1000))],
    "lub_long_strip": tap(0, 0, 1000, 1000) + [("Activ", (2000, 0, 32000, 1000))],
    "lub_nwell_far": tap(0, 0, 1000, 1000) + [("Activ", (40000, 0, 41000, 1000))] + well(40000, 0, 41000, 1000),
    "lub_psd_in_nwell": tap(0, 0, 1000, 1000) + well(0, 0, 1000, 1000) + [("Activ", (3000, 0, 8000, 1000))],
    "lub_no_tie": [("Activ", (0, 0, 5000, 1000))],
    "lub_diagonal_201": tap(-1000, -1000, 0, 0) + [("Activ", (13200, 13200, 14200, 14200))],
    "lub_diagonal_199": tap(0, -1000, 1000, 0) + [("Activ", (-14050, 13050, -13050, 14050))],
    "missing_cell": lines("Metal3", 500, 240, 500),
}

# Rules files as changes to the kit's own values, None to drop a key
RULES = {
    "rules_tighter": {"Mn_e": 0.25},
    "rules_without_mn_e": {"Mn_e": None},
    "rules_text_value": {"Mn_e_w": "wide"},
    "rules_zero_value": {"Mn_e_cr": 0},
}

# Cases run with a rules file instead of the kit's, as (layout, rules)
RULE_CASES = {
    "rules_tighter": ("m3e_space_024", "rules_tighter"),
    "rules_without_mn_e": ("m3e_space_024", "rules_without_mn_e"),
    "rules_text_value": ("m3e_space_024", "rules_text_value"),
    "rules_zero_value": ("m3e_space_024", "rules_zero_value"),
    "rules_garbled": ("m3e_space_024", "rules_garbled"),
    "rules_missing": ("m3e_space_024", "rules_missing"),
}


def kit_rules_path():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's rules JSON cannot be copied")
    return os.path.join(pdk, *KIT_RULES)


def build(shapes, top=CELL):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, shape in shapes:
        layer = layout.layer(*LAYERS[name])
        if isinstance(shape, list):
            cell.shapes(layer).insert(db.Polygon([db.Point(x, y) for x, y in shape]))
        else:
            cell.shapes(layer).insert(db.Box(*shape))
    return layout


def write_rules(folder):
    with open(kit_rules_path()) as stream:
        kit = json.load(stream)
    paths = {}
    for name, changes in RULES.items():
        data = json.loads(json.dumps(kit))
        for key, value in changes.items():
            if value is None:
                del data["drc_rules"][key]
            else:
                data["drc_rules"][key] = value
        paths[name] = os.path.join(folder, name + ".json")
        with open(paths[name], "w") as stream:
            json.dump(data, stream, indent=2)

    # Write a file cut off in the middle of an object
    paths["rules_garbled"] = os.path.join(folder, "rules_garbled.json")
    with open(paths["rules_garbled"], "w") as stream:
        stream.write(json.dumps(kit)[:200])

    paths["rules_missing"] = os.path.join(folder, "rules_missing.json")
    return paths


def write_cases(folder):
    """Write every case into folder and return its GDS path and rules path (or None) by name."""
    os.makedirs(folder, exist_ok=True)
    gds = {}
    for name, shapes in CASES.items():
        gds[name] = os.path.join(folder, name + ".gds")
        build(shapes, "other_cell" if name == "missing_cell" else CELL).write(gds[name])

    # Write the broken layouts
    gds["garbage"] = os.path.join(folder, "garbage.gds")
    with open(gds["garbage"], "wb") as stream:
        stream.write(GARBAGE)

    gds["truncated"] = os.path.join(folder, "truncated.gds")
    with open(gds["m5f_space_059"], "rb") as stream:
        data = stream.read()
    with open(gds["truncated"], "wb") as stream:
        stream.write(data[:len(data) // 2])

    gds["missing_file"] = os.path.join(folder, "missing_file.gds")

    paths = {name: (path, None) for name, path in gds.items()}
    rules = write_rules(folder)
    for name, (layout, rules_name) in RULE_CASES.items():
        paths[name] = (gds[layout], rules[rules_name])
    return paths
