# Reservoir capacitor layout

import math
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import place  # noqa: E402

CELL = "reservoir"
PORTS = ["VRECT", "GND"]
TOPOLOGY = {"CR": ("cap_cmim", {"plus": "VRECT", "minus": "GND"})}

# array, um
MIM_GAP = 2.0
PLATE_REACH = MIM_GAP / 2 + 0.05
BAR_GAP = 2.0
BAR_HEIGHT = 3.0
MAX_COLUMNS = 40
MAX_ASPECT = 2.0
CHIP_MIM_UM2 = 174800.0
TAP_INSET = 0.5
TAP_HEIGHT = 1.0


def fail(message):
    sys.stderr.write(f"reservoir: {message}\n")
    sys.exit(1)


def read_sizes(path):
    try:
        sizes = place.read_devices(path, CELL, PORTS, TOPOLOGY, ())
    except place.SizesError as error:
        fail(str(error))
    size = sizes[next(iter(TOPOLOGY))]
    if min(size["w"], size["l"]) < 1.14 or size["w"] * size["l"] > 5625.0:
        fail(f"cap_cmim unit {size['w']} x {size['l']} um is outside the kit's 1.14 um and 5625 um2 limits")
    return size


def choose_grid(size):
    """Columns and rows of the smallest bounding box no more than twice as long as wide, the squarer on a tie."""
    count = size["m"]
    best = None
    for columns in range(1, min(count, MAX_COLUMNS) + 1):
        rows = math.ceil(count / columns)
        if (rows - 1) * columns >= count:
            continue
        width = columns * size["w"] + (columns - 1) * MIM_GAP
        height = rows * size["l"] + (rows - 1) * MIM_GAP + 2 * (BAR_GAP + BAR_HEIGHT)
        skew = abs(math.log(width / height))
        key = (skew > math.log(MAX_ASPECT), round(width * height, 3), skew)
        if best is None or key < best[0]:
            best = (key, columns, rows)
    return best[1], best[2]


def draw(canvas, size):
    columns, rows = choose_grid(size)
    width, length = size["w"], size["l"]
    pitch_x = width + MIM_GAP
    pitch_y = length + MIM_GAP
    bottom = BAR_HEIGHT + BAR_GAP

    # place units row by row, leaving any empty slots at the top right
    units = {}
    for index in range(size["m"]):
        row, column = divmod(index, columns)
        x = PLATE_REACH + column * pitch_x
        y = bottom + row * pitch_y
        units[(column, row)] = place.MimUnit(canvas, width, length, x, y)

    # widen each bottom plate to meet its neighbours, so that Metal5 is one sheet
    for unit in units.values():
        x1, y1, x2, y2 = unit.mim
        canvas.rect("Metal5", x1 - PLATE_REACH, y1 - PLATE_REACH, x2 + PLATE_REACH, y2 + PLATE_REACH)

    # bridge neighbouring top plates over their full edges
    for (column, row), unit in units.items():
        right = units.get((column + 1, row))
        if right is not None:
            top = (max(unit.top[1], right.top[1]), min(unit.top[3], right.top[3]))
            canvas.rect("TopMetal1", unit.top[2] - 1.0, top[0], right.top[0] + 1.0, top[1])
        above = units.get((column, row + 1))
        if above is not None:
            span = (max(unit.top[0], above.top[0]), min(unit.top[2], above.top[2]))
            canvas.rect("TopMetal1", span[0], unit.top[3] - 1.0, span[1], above.top[1] + 1.0)

    # run the VRECT bar over the top row and the GND bar under the bottom row
    array_left = PLATE_REACH
    array_right = PLATE_REACH + columns * pitch_x - MIM_GAP
    mim_top = max(unit.mim[3] for unit in units.values())
    bar_low = mim_top + BAR_GAP
    canvas.rect("TopMetal1", array_left, bar_low, array_right, bar_low + BAR_HEIGHT)
    for column in range(columns):
        unit = units.get((column, rows - 1))
        if unit is not None:
            canvas.rect("TopMetal1", unit.top[0], unit.top[3] - 1.0, unit.top[2], bar_low + 0.01)
    canvas.label("TopMetal1", "VRECT", array_left, bar_low, array_left + 2.0, bar_low + BAR_HEIGHT)

    ground_high = bottom - BAR_GAP
    canvas.rect("Metal5", 0.0, 0.0, array_right + PLATE_REACH, bottom - PLATE_REACH + 0.01)
    canvas.rect("TopMetal1", array_left, 0.0, array_right, ground_high)
    cuts = canvas.vias("Metal5", array_left, 0.0, array_right, ground_high)
    canvas.label("TopMetal1", "GND", array_left, 0.0, array_left + 2.0, ground_high)

    # tie the substrate under the array to GND
    tap_low, tap_high = TAP_INSET, TAP_INSET + TAP_HEIGHT
    place.tap_strip(canvas, array_left, tap_low, array_right, tap_high, p_type=True)
    canvas.stack("Metal1", "Metal5", array_left, tap_low, array_right, tap_high)
    return columns, rows, cuts


def main():
    started = time.time()
    arguments = globals()
    gds_path = arguments.get("gds")
    if not gds_path:
        fail("no output given (use -rd gds=PATH)")
    sizes_path = arguments.get("sizes")
    size = read_sizes(sizes_path)
    print(f"reservoir: sizes from {sizes_path}")

    canvas = place.Canvas(CELL)
    columns, rows, cuts = draw(canvas, size)
    area = size["m"] * size["w"] * size["l"]
    print(f"reservoir: {size['m']} units of {size['w']} x {size['l']} um in {columns} columns and {rows} rows, "
          f"{area * 1.5e-3:.1f} pF at 1.5 fF/um2")
    if area > CHIP_MIM_UM2:
        print(f"reservoir: warning: {area:.0f} um2 of MIM is over the kit's recommended {CHIP_MIM_UM2:.0f} um2 "
              f"for a whole chip (MIM.gR)")
    print(f"reservoir: GND bar tied to the bottom plates by {cuts} TopVia1 "
          f"({cuts * place.CURRENT['TopVia1']:.0f} mA average)")

    canvas.write(gds_path)
    box = canvas.top.dbbox()
    print(f"reservoir: wrote {gds_path}")
    print(f"reservoir: bounding box {box.width():.2f} x {box.height():.2f} um, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}), {box.area():.0f} um2")
    print(f"reservoir: drawn in {time.time() - started:.1f} s")


main()
