# Quadrature oscillator core layout

import os
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "rmark": (66, 13),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Set cut size, spacing and enclosure per step
CUTS = {
    ("li", "met1"): ("mcon", 0.17, 0.19, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085),
    ("met2", "met3"): ("via2", 0.2, 0.2, 0.085),
    ("met3", "met4"): ("via3", 0.2, 0.2, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def nm(value):
    return int(round(value / 0.005)) * 5


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    count_x = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    start_x = (x1 + x2 - (count_x - 1) * pitch - size) / 2
    start_y = (y1 + y2 - (count_y - 1) * pitch - size) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(cell, metal, x1, y1, x2, y2)
    for lower, upper in zip(levels, levels[1:]):
        cut, size, space, margin = CUTS[(lower, upper)]
        cuts(cell, cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXT[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def tap(cell, x1, y1, x2, y2, kind="p"):
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, "li", x1, y1, x2, y2)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)


def ring(cell, x1, y1, x2, y2, width=0.41):
    tap(cell, x1, y1, x2, y1 + width)
    tap(cell, x1, y2 - width, x2, y2)
    tap(cell, x1, y1 + width, x1 + width, y2 - width)
    tap(cell, x2 - width, y1 + width, x2, y2 - width)


# Draw a transistor row
# Fingers sit at a 0.44 um pitch with 0.29 um contacted strips between them. A gate group is
# joined by a poly bar above (top) or below (bot) the diffusion and contacted over its inner
# strips, and the contacts of one side share an li strap.
def mos(cell, x0, y0, w, nf, kind, groups, strips, straps):
    pitch = 0.44
    length = nf * pitch + 0.29
    box(cell, "diff", x0, y0, x0 + length, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
    columns = [x0 + 0.145 + i * pitch for i in range(nf + 1)]
    gates = [x0 + 0.29 + i * pitch for i in range(nf)]

    # Contact the strips
    for i, x in enumerate(columns):
        cuts(cell, "licon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
        box(cell, "li", x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.02)
        cuts(cell, "mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
        low, high = strips[i] if strips[i] else (y0, y0 + w)
        box(cell, "met1", x - 0.115, min(low, y0), x + 0.115, max(high, y0 + w))

    # Draw gates and bars
    side_of = {}
    for members, side in groups:
        for g in members:
            side_of[g] = side
    for g, x in enumerate(gates):
        side = side_of.get(g)
        top = y0 + w + (0.53 if side == "top" else 0.13)
        bottom = y0 - (0.53 if side == "bot" else 0.13)
        box(cell, "poly", x, bottom, x + 0.15, top)
    contacts = {"top": [], "bot": []}
    for members, side in groups:
        left = gates[members[0]]
        right = gates[members[-1]] + 0.15
        inner = [columns[g] for g in members[1:]] or [left + 0.075]
        if len(members) == 1:
            left, right = left - 0.09, right + 0.09
        y1, y2 = (y0 + w + 0.2, y0 + w + 0.53) if side == "top" else (y0 - 0.53, y0 - 0.2)
        box(cell, "poly", left, y1, right, y2)
        box(cell, "npc", left - 0.1, y1 - 0.1, right + 0.1, y2 + 0.1)
        for x in inner:
            box(cell, "licon", x - 0.085, y1 + 0.08, x + 0.085, y2 - 0.08)
            contacts[side].append(x)
    for side, (x1, x2) in straps.items():
        yc = y0 + w + 0.365 if side == "top" else y0 - 0.365
        xs = contacts[side] + [x1, x2]
        box(cell, "li", min(xs) - 0.165, yc - 0.085, max(xs) + 0.165, yc + 0.085)
    return columns, gates


def strap_pad(cell, x, y, high="met1"):
    # Lift a strap end to metal
    box(cell, "li", x - 0.2, y - 0.085, x + 0.2, y + 0.085)
    box(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, "met1", x - 0.145, y - 0.115, x + 0.145, y + 0.115)
    if high != "met1":
        stack(cell, x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met1", high)


# Draw a vertical high-poly stripe
def hipo(cell, x, yb, w, length):
    half = w / 2
    box(cell, "poly", x - half, yb - 0.15, x + half, yb + 4.0 + length + 0.15)
    box(cell, "rmark", x - half, yb + 2.0, x + half, yb + 2.0 + length)
    for y in (yb, yb + 2.0 + length):
        box(cell, "licon", x - 0.095, y, x + 0.095, y + 2.0)
        box(cell, "li", x - max(half, 0.175), y - 0.08, x + max(half, 0.175), y + 2.08)
        cuts(cell, "mcon", x - 0.085, y + 0.1, x + 0.085, y + 1.9, 0.17, 0.19)
        box(cell, "met1", x - 0.145, y + 0.04, x + 0.145, y + 1.96)


def hipo_cover(cell, x1, y1, x2, y2):
    # Cover the stripes
    box(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


# Draw a MIM unit
def mim(cell, xc, yc, size, length=None):
    half = size / 2
    half_y = (size if length is None else length) / 2
    box(cell, "capm", xc - half, yc - half_y, xc + half, yc + half_y)
    box(cell, "met3", xc - half - 0.5, yc - half_y - 0.5, xc + half + 0.5, yc + half_y + 0.5)
    box(cell, "met4", xc - half, yc - half_y, xc + half, yc + half_y)
    cuts(cell, "via3", xc - half + 0.5, yc - half_y + 0.5, xc + half - 0.5, yc + half_y - 0.5, 0.2, 0.6)


def hline(cell, metal, x1, x2, y, width):
    box(cell, metal, x1, y - width / 2, x2, y + width / 2)


def vline(cell, metal, x, y1, y2, width):
    box(cell, metal, x - width / 2, y1, x + width / 2, y2)


# Set the tank floorplan (um, bank centre at x = 0)
# The p node bus runs at x = -7 to -3 and the n node bus at 3 to 7, on met4 from the core rows
# up to the coil pins at the top edge. The capacitor slots sit in two columns a side, the
# bank's switches between the buses, and the string resistors in a field beyond each side.
TOP = 121.5
BUS = (3.0, 7.0)
COLUMNS = (-13.25, -27.75)
ROW = [36.25 + 15.5 * r for r in range(5)]
FIXED_ROW = 22.0
UNIT = 10.0
# Bit 1's units are 0.5 um longer, because its string's inner node takes about 5 % of its weight
BIT1_LENGTH = 10.5
FIXED = (10.0, 8.7)
FIELD_X = [-37.0 - 3.0 * i for i in range(8)]
FIELD_Y = 30.0
LINES = {"b0i": 106.0, "b1i": 107.0, "b2i": 108.0, "b3i": 109.0, "vss": 110.0}
BUSES = {"vdd": 116.25, "b0": 117.25, "b1": 118.25, "b2": 119.25, "b3": 120.25}


def switch_cell(nf):
    cell = layout.create_cell(f"bank_switch{nf}")
    x0 = 0.0
    strips = [(-1.0, 2.2) if i % 2 == 0 else (-2.2, 1.0) for i in range(nf + 1)]
    columns, _ = mos(cell, x0, -1.0, 2.0, nf, "n", [(list(range(nf)), "bot")], strips, {"bot": (x0 - 0.55, x0)})

    # Collect even strips left, odd right
    length = nf * 0.44 + 0.29
    box(cell, "met2", x0 - 0.2, 1.8, x0 + length + 0.2, 2.4)
    box(cell, "met2", x0 - 0.2, -2.4, x0 + length + 0.2, -1.8)
    for i, x in enumerate(columns):
        y = 2.1 if i % 2 == 0 else -2.1
        box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    strap_pad(cell, x0 - 0.55, -1.365)
    return cell


def bank_side(cell, sx):
    # Mirror x for the n side
    def side_box(layer, x1, y1, x2, y2):
        box(cell, layer, sx * x1, y1, sx * x2, y2)

    def unit(column, row, length=UNIT):
        mim(cell, sx * COLUMNS[column], ROW[row], UNIT, length)

    half = UNIT / 2
    inner_edge = COLUMNS[0] + half
    outer_edge = COLUMNS[1] + half
    gap_left = COLUMNS[1] + half
    gap_right = COLUMNS[0] - half

    for column, row in [(0, 0), (1, 0), (0, 1), (0, 2), (0, 3), (1, 3)]:
        unit(column, row)
    for column, row in [(1, 1), (1, 2)]:
        unit(column, row, BIT1_LENGTH)

    # Tie top plates to the bus
    for row in (0, 1, 2):
        side_box("met4", inner_edge, ROW[row] + 0.5, -BUS[0], ROW[row] + 4.5)
    for row in (0, 1):
        side_box("met4", outer_edge, ROW[row] + 0.5, gap_right, ROW[row] + 4.5)

    # Join the bit 3 bottom plates
    side_box("met3", COLUMNS[1] - half - 0.5, ROW[0] - 3.5, COLUMNS[0] + half + 0.5, ROW[0] - 1.5)

    # Bring bits 3 and 2 to their switches
    for row in (0, 1):
        side_box("met3", inner_edge, ROW[row] - 3.5, -1.5, ROW[row] - 1.5)
        cuts_x = sorted((sx * -2.4, sx * -1.8))
        cuts(cell, "via2", cuts_x[0] + 0.05, ROW[row] - 3.3, cuts_x[1] - 0.05, ROW[row] - 1.7, 0.2, 0.2)

    # Link a string up a column
    def link_up(column, row):
        xc = COLUMNS[column]
        plate_top = ROW[row] + half + 0.5
        side_box("met3", xc - 1.5, plate_top - 0.1, xc + 1.5, plate_top + 2.6)
        x1, x2 = sorted((sx * (xc - 1.3), sx * (xc - 0.1)))
        cuts(cell, "via3", x1, plate_top + 1.3, x2, plate_top + 2.3, 0.2, 0.2)
        side_box("met4", xc - 1.5, plate_top + 1.2, xc + 1.5, ROW[row + 1] - half)
        return xc + 0.8

    drops = {"b1p1": link_up(1, 1), "b0p1": link_up(0, 2)}

    # Open the end of the bit 0 string above its last plate
    end_top = ROW[3] + half + 0.5
    side_box("met3", COLUMNS[1] - 1.5, end_top - 0.1, COLUMNS[1] + 1.5, end_top + 1.3)

    # Link bit 0 across the column gap
    side_box("met3", gap_left + 2.2, ROW[3] - 4.25, gap_right + 0.1, ROW[3] + 4.25)
    x1, x2 = sorted((sx * (gap_left + 2.4), sx * (gap_left + 3.1)))
    cuts(cell, "via3", x1, ROW[3] - 3.5, x2, ROW[3] + 4.0, 0.2, 0.3)
    side_box("met4", gap_left, ROW[3] - 4.0, gap_left + 3.22, ROW[3] + 4.25)

    # Open b1a into its channel
    for row in (2,):
        xc = COLUMNS[1]
        plate_top = ROW[row] + half + 0.5
        side_box("met3", xc + 0.2, plate_top - 0.1, xc + 1.5, plate_top + 1.3)

    # Route tracks to the field and switches
    def track(name, x_from, y, field_index, x_to=None, drop=True):
        xl = FIELD_X[field_index] + 0.9
        side_box("met2", xl - 0.15, y - 0.2, x_from + 0.25, y + 0.2)
        if x_to is not None:
            side_box("met2", x_from - 0.25, y - 0.2, x_to, y + 0.2)
        if drop:
            vx = sorted((sx * (x_from - 0.2), sx * (x_from + 0.2)))
            cuts(cell, "via2", vx[0], y - 0.2, vx[1], y + 0.2, 0.2, 0.2)
        side_box("via", xl - 0.075, y - 0.075, xl + 0.075, y + 0.075)
        side_box("met1", xl - 0.15, FIELD_Y + 0.85, xl + 0.15, y + 0.16)
        side_box("met1", FIELD_X[field_index], FIELD_Y + 0.85, xl + 0.15, FIELD_Y + 1.15)

    plate_tops = [ROW[r] + half + 0.5 for r in range(5)]

    # Take b3a off the outer plate edge
    side_box("met3", COLUMNS[1] - half - 2.0, ROW[0] - 4.5, COLUMNS[1] - half, ROW[0] - 3.5)
    track("b3a", COLUMNS[1] - half - 1.5, ROW[0] - 4.0, 0)

    # Take b2a from its collector
    side_box("met2", -2.4, plate_tops[0] + 0.9, -1.8, ROW[1] - 2.0)
    track("b2a", -2.1, plate_tops[0] + 1.2, 1, drop=False)

    # Tap the strings and their ends
    track("b1p1", drops["b1p1"], plate_tops[1] + 1.0, 2)
    track("b1a", COLUMNS[1] + 0.85, plate_tops[2] + 0.4, 3, -1.8)
    side_box("met2", -2.4, ROW[2] - 2.0, -1.8, plate_tops[2] + 0.6)
    track("b0p1", drops["b0p1"], plate_tops[2] + 2.0, 4)

    # Drop b0p2 to the top channel track
    side_box("met2", gap_left + 2.45, plate_tops[2] + 2.6, gap_left + 2.95, ROW[3] - 3.6)
    gx = sorted((sx * (gap_left + 2.5), sx * (gap_left + 2.9)))
    cuts(cell, "via2", gx[0], ROW[3] - 4.15, gx[1], ROW[3] - 3.65, 0.2, 0.2)
    track("b0p2", gap_left + 2.7, plate_tops[2] + 2.8, 5, drop=False)

    # Take the end of the bit 0 string to its switch
    track("b0a", COLUMNS[1] + 0.8, plate_tops[3] + 1.0, 7, -1.8)
    side_box("met2", -2.4, ROW[3] - 2.0, -1.8, plate_tops[3] + 1.2)

    # Draw the resistor field
    tops = {0: "b3i", 1: "b2i", 2: "vss", 3: "b1i", 4: "vss", 5: "vss", 7: "b0i"}
    for i, x in enumerate(FIELD_X):
        if i not in tops:
            continue
        hipo(cell, sx * x, FIELD_Y, 0.35, 50.0)
        head = FIELD_Y + 52.0
        xl = x - 0.9
        side_box("met1", xl - 0.15, head + 0.85, x, head + 1.15)
        y = LINES[tops[i]]
        side_box("met1", xl - 0.15, head + 0.85, xl + 0.15, y)
        side_box("met1", xl - 0.25, y - 0.25, xl + 0.25, y + 0.25)
        side_box("met2", xl - 0.25, y - 0.25, xl + 0.25, y + 0.25)
        side_box("via", xl - 0.075, y - 0.075, xl + 0.075, y + 0.075)
        side_box("via2", xl - 0.1, y - 0.1, xl + 0.1, y + 0.1)
    poly_x = sorted((sx * (FIELD_X[-1] - 0.175), sx * (FIELD_X[0] + 0.175)))
    hipo_cover(cell, poly_x[0], FIELD_Y - 0.15, poly_x[1], FIELD_Y + 54.15)


def inverter(cell, xg):
    # Draw the devices over their taps
    box(cell, "diff", xg - 0.29, 111.5, xg + 0.44, 112.0)
    box(cell, "nsdm", xg - 0.415, 111.375, xg + 0.565, 112.125)
    box(cell, "diff", xg - 0.29, 112.73, xg + 0.44, 113.73)
    box(cell, "psdm", xg - 0.415, 112.605, xg + 0.565, 113.855)
    box(cell, "nwell", xg - 1.3, 112.55, xg + 1.3, 114.95)
    box(cell, "poly", xg, 111.37, xg + 0.15, 113.86)
    box(cell, "poly", xg - 0.09, 112.2, xg + 0.24, 112.53)
    box(cell, "npc", xg - 0.19, 112.1, xg + 0.34, 112.63)
    box(cell, "licon", xg - 0.01, 112.28, xg + 0.16, 112.45)
    box(cell, "li", xg - 1.05, 112.28, xg + 0.24, 112.45)
    box(cell, "mcon", xg - 0.985, 112.28, xg - 0.815, 112.45)
    box(cell, "met1", xg - 1.05, 112.2, xg - 0.75, 112.53)
    tap(cell, xg - 0.5, 110.6, xg + 0.6, 111.01, "p")
    tap(cell, xg - 0.5, 114.2, xg + 0.6, 114.61, "n")
    source, drain = xg - 0.145, xg + 0.295
    for y1, y2 in ((111.5, 112.0), (112.73, 113.73)):
        box(cell, "mcon", drain - 0.085, y1 + 0.08, drain + 0.085, y1 + 0.25)
        for x in (source, drain):
            box(cell, "licon", x - 0.085, y1 + 0.08, x + 0.085, y1 + 0.25)
            if y2 - y1 > 0.8:
                box(cell, "licon", x - 0.085, y2 - 0.25, x + 0.085, y2 - 0.08)
    box(cell, "li", source - 0.085, 110.7, source + 0.085, 112.08)
    box(cell, "li", source - 0.085, 112.65, source + 0.085, 114.5)
    box(cell, "li", drain - 0.085, 111.42, drain + 0.085, 112.08)
    box(cell, "li", drain - 0.085, 112.65, drain + 0.085, 113.81)
    box(cell, "met1", drain - 0.115, 111.52, drain + 0.115, 113.1)
    return drain


def bank_cell(switches):
    cell = layout.create_cell("cap_bank")
    bank_side(cell, 1)
    bank_side(cell, -1)

    # Place the switches between the buses
    starts = {3: 30.6, 2: 49.0, 1: 65.5, 0: 81.5}
    gate_line = {0: -1.2, 1: -0.6, 2: 0.0, 3: 0.6}
    for bit, y in starts.items():
        sw = switches[bit]
        cell.insert(db.CellInstArray(sw.cell_index(), db.Trans(db.Trans.R90, nm(0), nm(y))))
        pad_y = y - 0.55
        box(cell, "met1", min(gate_line[bit], 1.365) - 0.2, pad_y - 0.15, 1.365 + 0.145, pad_y + 0.15)
        stack(cell, gate_line[bit] - 0.2, pad_y - 0.2, gate_line[bit] + 0.2, pad_y + 0.2, "met1", "met2")
        vline(cell, "met2", gate_line[bit], pad_y, BUSES[f"b{bit}"] + 0.25, 0.3)
        stack(cell, gate_line[bit] - 0.25, BUSES[f"b{bit}"] - 0.25, gate_line[bit] + 0.25, BUSES[f"b{bit}"] + 0.25, "met2", "met3")
        tap(cell, -0.9, y - 1.95, 0.9, y - 1.54)

    # Run ground down to the guard ring
    # The bleeders and inverters would otherwise reach vss only through the substrate, which
    # LVS refuses.
    vline(cell, "met2", 1.2, 13.3, LINES["vss"] + 0.25, 0.3)
    stack(cell, 0.95, LINES["vss"] - 0.25, 1.45, LINES["vss"] + 0.25, "met2", "met3")
    box(cell, "via", 1.125, 13.53, 1.275, 13.68)
    box(cell, "met1", 0.9, 13.4, 1.5, 13.81)
    box(cell, "mcon", 1.115, 13.52, 1.285, 13.69)

    # Run bias and ground lines
    for y in LINES.values():
        hline(cell, "met3", FIELD_X[-1] - 1.5, -FIELD_X[-1] + 1.5, y, 0.5)

    # Place the bit inverters
    for bit in range(4):
        xg = 10.0 + 4.0 * bit
        drain = inverter(cell, xg)
        line = LINES[f"b{bit}i"]
        box(cell, "met1", drain - 0.115, line - 0.25, drain + 0.115, 111.6)
        stack(cell, drain - 0.25, line - 0.25, drain + 0.25, line + 0.25, "met1", "met3")
        box(cell, "mcon", xg - 0.4, 110.72, xg - 0.23, 110.89)
        box(cell, "met1", xg - 0.7, LINES["vss"] - 0.25, xg - 0.17, 110.95)
        stack(cell, xg - 0.75, LINES["vss"] - 0.25, xg - 0.25, LINES["vss"] + 0.25, "met1", "met3")
        box(cell, "mcon", xg + 0.2, 114.32, xg + 0.37, 114.49)
        box(cell, "met1", xg + 0.1, 114.25, xg + 0.47, BUSES["vdd"] + 0.25)
        stack(cell, xg + 0.05, BUSES["vdd"] - 0.25, xg + 0.55, BUSES["vdd"] + 0.25, "met1", "met3")
        bus = BUSES[f"b{bit}"]
        box(cell, "via", xg - 0.975, 112.29, xg - 0.825, 112.44)
        box(cell, "met2", xg - 1.05, 112.2, xg - 0.75, bus + 0.25)
        stack(cell, xg - 1.15, bus - 0.25, xg - 0.65, bus + 0.25, "met2", "met3")
    return cell


def core_rows(cell):
    # Interleave two-finger units
    # The core pair lies below the node buses and the coupling pair above them, each as
    # A B A B units that share their source strips.
    x0 = -4.545
    units = list(range(10))
    a_side = [([2 * j, 2 * j + 1], "top") for j in units if j % 2 == 0]
    b_side = [([2 * j, 2 * j + 1], "bot") for j in units if j % 2 == 1]
    end = x0 + 20 * 0.44 + 0.29

    # Draw the core pair (A xm1, B xm2)
    strips = [(-1.9, 3.0) if i % 2 == 0 else (0.0, 7.9) for i in range(21)]
    mos(cell, x0, 0.0, 3.0, 20, "n", a_side + b_side, strips, {"top": (x0 - 0.6, x0), "bot": (end, end + 0.6)})

    # Draw the coupling pair (A xm3, B xm4)
    a_low = [(members, "bot") for members, _ in a_side]
    b_high = [(members, "top") for members, _ in b_side]
    strips = [(7.8, 12.9) if i % 2 == 0 else (7.7, 10.8) for i in range(21)]
    mos(cell, x0, 7.8, 3.0, 20, "n", a_low + b_high, strips, {"bot": (end, end + 0.6), "top": (end, end + 0.6)})

    # Draw node buses and tails
    hline(cell, "met2", -7.0, 5.4, 4.7, 1.0)
    hline(cell, "met2", -5.4, 7.0, 6.1, 1.0)
    hline(cell, "met2", -4.8, 4.8, -1.8, 1.0)
    hline(cell, "met2", -4.8, 4.8, 12.5, 1.0)
    for i in range(21):
        x = x0 + 0.145 + i * 0.44
        if i % 2 == 0:
            ys = (-1.8, 12.5)
        else:
            ys = (4.7,) if (i // 2) % 2 == 0 else (6.1,)
        for y in ys:
            box(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    # Cross the core gates
    strap_pad(cell, x0 - 0.6, 3.365)
    box(cell, "met1", x0 - 0.75, 3.25, x0 - 0.45, 6.3)
    box(cell, "via", x0 - 0.675, 6.025, x0 - 0.525, 6.175)
    strap_pad(cell, end + 0.6, -0.365)
    box(cell, "met1", end + 0.45, -0.48, end + 0.75, 4.9)
    box(cell, "via", end + 0.525, 4.625, end + 0.675, 4.775)

    # Bring the coupling gates out
    for y, x_to in ((7.435, 17.2), (11.165, 19.7)):
        strap_pad(cell, end + 0.6, y, "met2")
        hline(cell, "met2", end + 0.35, x_to, y, 0.3)

    # Tie the guard ring to vss
    ring(cell, -6.6, -3.2, 6.6, 13.81)
    cuts(cell, "mcon", -6.3, -3.14, 6.3, -2.85, 0.17, 0.19)
    box(cell, "met1", -6.4, -3.2, 6.4, -2.79)


def lag_resistors(cell):
    # Place the lag resistors
    for x, y_gate, y_top in ((17.0, 7.435, 9.7), (19.5, 11.165, 14.0)):
        hipo(cell, x, y_gate - 1.0, 1.0, 0.8)
        box(cell, "via", x - 0.075, y_gate - 0.075, x + 0.075, y_gate + 0.075)
        stack(cell, x - 0.25, y_top - 0.25, x + 0.25, y_top + 0.25, "met1", "met3")
        vline(cell, "met3", x, y_top - 0.25, 19.0, 1.0)
    hipo_cover(cell, 16.5, 6.285, 20.0, 15.115)

    # Bring the nodes out
    hline(cell, "met3", -7.0, 14.5, 4.7, 1.0)
    hline(cell, "met3", 3.0, 12.5, 6.1, 1.0)
    vline(cell, "met3", 14.0, 4.2, 19.0, 1.0)
    vline(cell, "met3", 12.0, 5.6, 19.0, 1.0)


def fixed_caps(cell):
    # Place the fixed units
    for xc, yc in ((COLUMNS[0], FIXED_ROW), (COLUMNS[1], FIXED_ROW), (COLUMNS[0], ROW[4])):
        mim(cell, xc, yc, *FIXED)
    box(cell, "met3", COLUMNS[1], FIXED_ROW - 3.5, COLUMNS[0], FIXED_ROW - 1.5)
    box(cell, "met4", COLUMNS[1] + 5.0, FIXED_ROW + 0.5, COLUMNS[0] - 5.0, FIXED_ROW + 4.0)
    for yc in (FIXED_ROW, ROW[4]):
        box(cell, "met4", COLUMNS[0] + 5.0, yc + 0.5, -BUS[0], yc + 4.0)
        box(cell, "met3", COLUMNS[0] + 5.0, yc - 3.5, BUS[1], yc - 1.5)
        cuts(cell, "via3", BUS[0] + 0.3, yc - 3.3, BUS[1] - 0.3, yc - 1.7, 0.2, 0.2)


# Set the 3.0 GHz mode pair below the core rows
MODE_UNIT = 12.5
MODE_Y = -12.0
MODE_SWITCH_Y = -16.5
MODE_STRAP = (-16.0, -14.0)
MODE_BIAS_LENGTH = 20.0
MODE_BIAS = (3.0, -20.5)
MODE_LINES = {"moden": -22.5, "mode": -23.5}


def bias_cell():
    cell = layout.create_cell("mode_bias")
    hipo(cell, 0.0, 0.0, 0.35, MODE_BIAS_LENGTH)
    hipo_cover(cell, -0.55, -0.15, 0.55, MODE_BIAS_LENGTH + 4.15)
    return cell


def mode_caps(cell, switch, bias):
    half = MODE_UNIT / 2
    xc = COLUMNS[0]
    plate = abs(xc) - half
    x_bias, y_bias = MODE_BIAS
    far = x_bias + MODE_BIAS_LENGTH + 3.0
    for sx, turn in ((1, db.Trans.R90), (-1, db.Trans.R270)):
        def side_box(layer, x1, y1, x2, y2):
            box(cell, layer, sx * x1, y1, sx * x2, y2)

        # Place the unit and bridge its top plate to the node bus
        mim(cell, sx * xc, MODE_Y, MODE_UNIT)
        side_box("met4", -plate, MODE_Y + 2.0, -BUS[0], MODE_Y + half)
        side_box("met4", -BUS[1], MODE_Y + 2.0, -BUS[0], 5.6)

        # Take the bottom plate to the switch collector
        side_box("met3", -plate + 0.25, MODE_STRAP[0], -1.5, MODE_STRAP[1])
        vx = sorted((sx * -2.4, sx * -1.8))
        cuts(cell, "via2", vx[0] + 0.05, MODE_STRAP[0] + 0.1, vx[1] - 0.05, MODE_STRAP[1] - 0.1, 0.2, 0.2)

        # Lay the bias resistor along the bottom edge
        # The resistor runs outward from the switch so that its near head is the switch node.
        cell.insert(db.CellInstArray(bias.cell_index(), db.Trans(turn, nm(-sx * x_bias), nm(y_bias))))
        near = -sx * (x_bias + 1.0)
        stack(cell, near - 0.25, y_bias - 0.25, near + 0.25, y_bias + 0.25, "met1", "met3")
        vline(cell, "met3", near, y_bias - 0.25, MODE_STRAP[0] + 0.5, 0.5)
        line = MODE_LINES["moden"]
        stack(cell, -sx * far - 0.25, y_bias - 0.25, -sx * far + 0.25, y_bias + 0.25, "met1", "met3")
        vline(cell, "met3", -sx * far, line - 0.25, y_bias, 0.5)

    # Place the switch between the collectors
    cell.insert(db.CellInstArray(switch.cell_index(), db.Trans(db.Trans.R90, nm(0), nm(MODE_SWITCH_Y))))
    tap(cell, -0.9, MODE_SWITCH_Y - 1.95, 0.9, MODE_SWITCH_Y - 1.54)
    pad_y = MODE_SWITCH_Y - 0.55
    line = MODE_LINES["mode"]
    vline(cell, "met1", 1.365, line, pad_y + 0.115, 0.29)
    stack(cell, 1.115, line - 0.25, 1.615, line + 0.25, "met1", "met3")


def tank_cell(bank, mode_switch, mode_bias):
    cell = layout.create_cell("qvco_tank")
    cell.insert(db.CellInstArray(bank.cell_index(), db.Trans()))
    core_rows(cell)
    lag_resistors(cell)
    fixed_caps(cell)
    mode_caps(cell, mode_switch, mode_bias)

    # Run node buses to the coil pins
    stack(cell, -BUS[1], 4.2, -BUS[0], 5.2, "met2", "met4")
    stack(cell, BUS[0], 5.6, BUS[1], 6.6, "met2", "met4")
    box(cell, "met4", -BUS[1], 4.2, -BUS[0], TOP)
    box(cell, "met4", BUS[0], 5.6, BUS[1], TOP)
    return cell


# Place the tanks about x = 0, Q mirrored
OFFSET = 62.0
CROSSING = {  # level y, from x, to x (global)
    "qp_lag": (20.0, OFFSET - 14.0, -OFFSET + 17.0),
    "qn_lag": (22.0, OFFSET - 12.0, -OFFSET + 19.5),
    "in_lag": (24.0, -OFFSET + 12.0, OFFSET - 17.0),
    "ip_lag": (26.0, -OFFSET + 14.0, OFFSET - 19.5),
}


def main():
    print("qvco_core: drawing the bank and the tank")
    switches = {bit: switch_cell(nf) for bit, nf in enumerate((4, 6, 12, 24))}
    bank = bank_cell(switches)
    tank = tank_cell(bank, switches[1], bias_cell())

    # Place both tanks
    print("qvco_core: placing the tanks and their crossings")
    top = layout.create_cell("qvco_core")
    top.insert(db.CellInstArray(tank.cell_index(), db.Trans(nm(-OFFSET), 0)))
    top.insert(db.CellInstArray(tank.cell_index(), db.Trans(db.Trans.M90, nm(OFFSET), 0)))

    # Cross nodes to the other tank's lag resistors
    for y, x1, x2 in CROSSING.values():
        hline(top, "met2", min(x1, x2) - 0.5, max(x1, x2) + 0.5, y, 0.5)
        for x in (x1, x2):
            vline(top, "met3", x, 18.5, y + 0.25, 1.0)
            cuts(top, "via2", x - 0.3, y - 0.25, x + 0.3, y + 0.25, 0.2, 0.2)

    # Join the ground lines of both banks
    hline(top, "met3", -3.0, 3.0, LINES["vss"], 0.5)

    # Run the shared bit and supply buses
    for name, y in BUSES.items():
        reach = OFFSET + MODE_BIAS[0] + MODE_BIAS_LENGTH + 3.25
        hline(top, "met3", -reach, reach, y, 0.5)
        label(top, "met3", name, 0.0, y)

    # Run the mode lines under both tanks
    for name, y in MODE_LINES.items():
        reach = OFFSET + MODE_BIAS[0] + MODE_BIAS_LENGTH + 3.25
        hline(top, "met3", -reach, reach, y, 0.5)
        label(top, "met3", name, 0.0, y)

    # Label the ports
    for name, x in (("ip", -OFFSET - 5.0), ("in", -OFFSET + 5.0), ("qp", OFFSET + 5.0), ("qn", OFFSET - 5.0)):
        label(top, "met4", name, x, TOP - 0.5)
    for name, x in (("ti", -OFFSET), ("tq", OFFSET)):
        label(top, "met2", name, x, -1.8)
    for name, x in (("csi", -OFFSET), ("csq", OFFSET)):
        label(top, "met2", name, x, 12.5)
    label(top, "met1", "vss", -OFFSET, -3.0)

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = os.path.join(root, "build", "layout", "qvco_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box_um = top.dbbox()
    print(f"qvco_core: {box_um.width():.2f} x {box_um.height():.2f} um, written to {out}")


if __name__ == "__main__":
    main()
