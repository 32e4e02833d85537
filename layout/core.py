import os
import pya

# DEVICE SIZES
# name: (device, total width um, length um, fingers, drain, gate, source), as in the netlists.
# A resistor's drain is its top end and its source its bottom end. A capacitor's drain is its
# top plate and its source its bottom plate.
SIZES = {
    "ofc_pair": {
        "mp": ("nmos", 12, 1, 3, "SP", "FP", "srcp"),
        "mn": ("nmos", 12, 1, 3, "SN", "FN", "srcn"),
        "rdeg": ("rppd", 1, 15.2, 1, "srcp", None, "srcn"),
        "tailp": ("nmos", 12, 1, 3, "srcp", "NBG", "VSS"),
        "tailn": ("nmos", 12, 1, 3, "srcn", "NBG", "VSS"),
        "br": ("nmos", 4, 1, 1, "pr", "NBG", "VSS"),
        "pr": ("pmos", 16, 0.8, 4, "pr", "pr", "VDD"),
        "pp": ("pmos", 48, 0.8, 12, "SP", "pr", "VDD"),
        "pn": ("pmos", 48, 0.8, 12, "SN", "pr", "VDD"),
    },
    "gain_cell": {
        **{f"m1p_{unit}": ("nmos", 4.5, 0.13, 1, "dp", "INP", "tail") for unit in "abcd"},
        **{f"m1n_{unit}": ("nmos", 4.5, 0.13, 1, "dn", "INN", "tail") for unit in "abcd"},
        "tail": ("nmos", 52, 1, 13, "tail", "NBG", "VSS"),
        "qs1": ("nmos", 64, 0.5, 8, "OUTN", "VQS", "dp"),
        "qc1": ("nmos", 64, 0.5, 8, "OUTP", "VQC", "dp"),
        "qs2": ("nmos", 64, 0.5, 8, "OUTP", "VQS", "dn"),
        "qc2": ("nmos", 64, 0.5, 8, "OUTN", "VQC", "dn"),
        "bf": ("nmos", 4, 1, 1, "pf", "NBG", "VSS"),
        "pf": ("pmos", 24, 0.8, 3, "pf", "pf", "VDD"),
        "lfp": ("pmos", 48, 0.8, 6, "OUTP", "pf", "VDD"),
        "lfn": ("pmos", 48, 0.8, 6, "OUTN", "pf", "VDD"),
        "lcp": ("pmos", 96, 0.8, 12, "OUTP", "pb", "VDD"),
        "lcn": ("pmos", 96, 0.8, 12, "OUTN", "pb", "VDD"),
        "rsp": ("rppd", 1, 60, 1, "OUTP", None, "sense"),
        "rsn": ("rppd", 1, 60, 1, "OUTN", None, "sense"),
        "cs": ("nmos", 2, 2, 1, "pd", "sense", "ctail"),
        "cr": ("nmos", 2, 2, 1, "pb", "VCM", "ctail"),
        "ct": ("nmos", 8, 1, 2, "ctail", "NBG", "VSS"),
        "pd": ("pmos", 24, 0.8, 3, "pd", "pd", "VDD"),
        "pb": ("pmos", 24, 0.8, 3, "pb", "pb", "VDD"),
        "cpb": ("cmim", 11, 11, 1, "pb", None, "VDD"),
    },
}

# Ports in trunk order. The gain cell's rails run between its inputs and between its outputs.
PORTS = {
    "ofc_pair": "FP FN SP SN NBG VDD VSS",
    "gain_cell": "INP VSS INN OUTP VDD OUTN VQS VQC VCM NBG",
}

# A track of the row's rail runs between these tracks wherever they would be neighbours.
SHIELDED = [{"INP", "INN"}, {"OUTP", "OUTN"}]


# FLOORPLAN
# A unit is one PCell: (device, fingers), with "~" before the name for a dummy of one finger.
def whole(*names):
    return [(name, None) for name in names]


def dummy(name):
    return [("~" + name, 1)]


def fingers(table, name):
    return [name] * table[name][3]


def interleave(devices):
    # Each device is a list of one-finger units. The order reverses at every finger (ABBA),
    # and an odd finger count leaves the centroids a fraction of a pitch apart.
    units = []
    for index, step in enumerate(zip(*devices)):
        units += [(name, 1) for name in (step if index % 2 == 0 else step[::-1])]
    return dummy(devices[0][0]) + units + dummy(devices[0][0])


def floorplan(cell):
    table = SIZES[cell]
    if cell == "ofc_pair":
        pair = interleave([fingers(table, "mp"), fingers(table, "mn")])
        tails = interleave([fingers(table, "tailp"), fingers(table, "tailn")])
        return [
            ("nmos", pair + whole("rdeg") + tails + whole("br")),
            ("pmos", whole("pp", "pr", "pn")),
        ], None, None
    pair = [[f"m1p_{unit}" for unit in "abcd"], [f"m1n_{unit}" for unit in "abcd"]]
    quad = [fingers(table, name) for name in ("qs1", "qc1", "qs2", "qc2")]
    return [
        ("nmos", interleave(pair) + whole("tail", "ct", "bf")),
        ("nmos", interleave(quad) + dummy("cs") + whole("cs", "cr") + dummy("cs")),
        ("pmos", interleave([fingers(table, "lcp"), fingers(table, "lcn")])),
        ("pmos", interleave([fingers(table, "lfp"), fingers(table, "lfn")])
         + dummy("pf") + whole("pf", "pd", "pb") + dummy("pf")),
    ], ("rppd", dummy("rsp") + whole("rsp", "rsn") + dummy("rsp")), "cpb"


# DRAWING RULES (nm)
PITCH = 800        # track pitch
TRACK = 300        # Metal2 track width, Metal3 trunk width
PAD = 340          # Metal1 and poly pad under a contact or via
CUT = 160          # contact
VIA = 190          # via1 and via2
CLEAR = 700        # device edge to its first track
GAP = {"nmos": 300, "pmos": 300, "rppd": 800}
ROW_GAP = 1500
TIE = {"nmos": "VSS", "pmos": "VDD", "rppd": "VSS"}
TAP = {"nmos": "ptap1", "pmos": "ntap1", "rppd": "ptap1"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2), "nwell": (31, 0),
    "metal5": (67, 0), "topmetal1": (126, 0),
}


def um(value):
    return f"{value:g}u"


def square(layout, top, layer, x, y, size):
    half = size // 2
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.Box(x - half, y - half, x + half, y + half))


def rect(layout, top, layer, box):
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def pcell(layout, device, params):
    cell = layout.create_cell(device, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"no PCell {device}")
    return cell


def unit_cell(layout, table, unit):
    name, count = unit
    device, width, length, total, drain, gate, source = table[name.lstrip("~")]
    count = count or total

    # Round the finger to 10 nm, since a width that does not divide by its finger count lands
    # off the grid. LVS takes widths within 1 %, which covers the rounding.
    finger = round(width * 100 / total) * 10
    if finger < 300 or abs(finger * total - width * 1000) > width * 5:
        raise SystemExit(f"{name}: finger width {finger} nm")
    if device == "rppd":
        return pcell(layout, "rppd", {"w": um(width), "l": um(length), "b": "0"}), device, (drain, gate, source)
    params = {"w": um(finger * count / 1000), "l": um(length), "ng": str(count)}
    return pcell(layout, device, params), device, (drain, gate, source)


def shield(nets):
    spaced = []
    for net in nets:
        if spaced and {spaced[-1], net} in SHIELDED:
            spaced.append(None)
        spaced.append(net)
    return spaced


# ROW
# Gates and resistor tops reach tracks above the row, sources, drains and resistor bottoms
# reach tracks below it, and the substrate or well tap is the lowest track.
def draw_row(layout, top, table, kind, units, origin, top_floor=None):
    x0, y0 = origin
    pins = []
    flat = []
    x = x0
    previous = None
    for unit in units:
        cell, device, (drain, gate, source) = unit_cell(layout, table, unit)
        if unit[0].startswith("~"):
            drain = gate = source = TIE[kind]
        if previous:
            x += max(GAP[previous], GAP[device])
        previous = device

        # A resistor in a transistor row lies flat, top end to the left. Both its ends reach
        # the first two tracks below the row, so the two nets that it joins are wired alike.
        lying = device == "rppd" and kind != "rppd"
        rotation = pya.Trans(pya.Trans.R90 if lying else pya.Trans.R0)
        bbox = cell.bbox().transformed(rotation)
        place = pya.Trans(pya.Vector(x - bbox.left, y0 - bbox.bottom if lying else y0)) * rotation
        top.insert(pya.CellInstArray(cell.cell_index(), place))
        metal = [polygon.bbox().transformed(place) for polygon in boxes(layout, cell, "metal1")]
        if lying:
            flat += [drain, source]
            metal.sort(key=lambda box: box.left)
            pins.append(("bottom", "metal1", metal[0], drain))
            pins.append(("bottom", "metal1", metal[-1], source))
        elif device == "rppd":
            metal.sort(key=lambda box: box.bottom)
            pins.append(("bottom", "metal1", metal[0], source))
            pins.append(("top", "metal1", metal[-1], drain))
        else:
            for index, box in enumerate(metal):
                pins.append(("bottom", "metal1", box, source if index % 2 == 0 else drain))
            for polygon in boxes(layout, cell, "poly"):
                pins.append(("top", "poly", polygon.bbox().transformed(place), gate))
        x += bbox.width()
    x1 = x

    # TRACK POSITIONS
    tie = TIE[kind]
    below = [net for side, _, _, net in pins if side == "bottom" and net != tie]
    below = list(dict.fromkeys(flat + below)) + [tie]
    above = list(dict.fromkeys(net for side, _, _, net in pins if side == "top"))
    low = min(box.bottom for side, _, box, _ in pins if side == "bottom") - CLEAR
    high = max(box.top for side, _, box, _ in pins if side == "top") + CLEAR
    if top_floor is not None:
        high = max(high, top_floor + CLEAR)
    below, above = shield(below), shield(above)
    tracks = {}
    shields = []
    for side, nets, base, step in (("bottom", below, low, -PITCH), ("top", above, high, PITCH)):
        for index, net in enumerate(nets):
            if net is None:
                shields.append(base + step * index)
            else:
                tracks[(side, net)] = base + step * index
    tracks[("bottom", tie)] -= PITCH // 2

    # TAP
    tap_y = tracks[("bottom", tie)]
    tap = pcell(layout, TAP[kind], {"w": um((x1 - x0) / 1000), "l": "1u"})
    top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Point(x0, tap_y - 500))))
    strapped = [box.center().x for side, _, box, net in pins if (side, net) == ("bottom", tie)]
    for x in range(x0 + 500, x1 - 300, 2000):
        if all(abs(x - other) > 600 for other in strapped):
            square(layout, top, "via1", x, tap_y, VIA)
    if kind == "pmos":
        well_top = max(box.top for side, layer, box, _ in pins if layer == "poly") + 400
        rect(layout, top, "nwell", pya.Box(x0 - 600, tap_y - 800, x1 + 600, well_top))

    # PIN STRAPS
    for side, layer, box, net in pins:
        y = tracks[(side, net)]
        center = box.center().x
        if layer == "poly":
            rect(layout, top, "poly", pya.Box(box.left, box.top, box.right, y + PAD // 2))
            square(layout, top, "poly", center, y, PAD)
            square(layout, top, "cont", center, y, CUT)
        elif side == "bottom":
            rect(layout, top, "metal1", pya.Box(box.left, y, box.right, box.bottom))
        else:
            rect(layout, top, "metal1", pya.Box(box.left, box.top, box.right, y))
        square(layout, top, "metal1", center, y, PAD)
        square(layout, top, "via1", center, y, VIA)

    starts = {}
    for side, _, box, net in pins:
        starts[(side, net)] = min(starts.get((side, net), box.center().x), box.center().x)
    starts[("bottom", tie)] = x0
    extent = pya.Box(x0, tap_y - 1000, x1, high + PITCH * max(len(above) - 1, 0) + 500)
    routed = [(net, tracks[(side, net)], starts[(side, net)]) for side, net in tracks]
    return routed + [(tie, y, x0) for y in shields], extent


# CAPACITOR
# The capacitor lies over the trunk channel, just left of the top plate's trunk. Both plates
# come down to their trunks through via stacks, the bottom plate's along a Metal5 strap under it.
def draw_cap(layout, top, table, name, trunk_x, y):
    _, width, length, _, drain, _, source = table[name]
    cap = pcell(layout, "cmim", {"w": um(width), "l": um(length)})
    plate = cap.bbox()
    stacks = {}
    for layer in ("TopMetal1", "Metal5"):
        stacks[layer] = pcell(layout, "via_stack", {"b_layer": "Metal3", "t_layer": layer,
                                                     "vn_columns": 2, "vn_rows": 2})
    origin = pya.Point(trunk_x[drain] - 850 - plate.right, y - plate.center().y)
    plate = plate.moved(origin)
    top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans(origin)))

    # TOP PLATE
    top.insert(pya.CellInstArray(stacks["TopMetal1"].cell_index(), pya.Trans(pya.Point(trunk_x[drain], y))))
    rect(layout, top, "topmetal1", pya.Box(plate.right - 1600, y - 820, trunk_x[drain], y + 820))

    # BOTTOM PLATE
    stack = pya.Point(trunk_x[source], plate.bottom - 700)
    reach = min(max(stack.x, plate.left + 1000), plate.right - 1000)
    top.insert(pya.CellInstArray(stacks["Metal5"].cell_index(), pya.Trans(stack)))
    rect(layout, top, "metal5", pya.Box(min(stack.x, reach) - 350, stack.y - 305, max(stack.x, reach) + 350, stack.y + 305))
    rect(layout, top, "metal5", pya.Box(reach - 350, stack.y, reach + 350, plate.bottom + 300))
    return [(drain, y), (source, stack.y)]


def draw(cell_name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)
    table = SIZES[cell_name]
    rows, side, capacitor = floorplan(cell_name)

    # STACKED ROWS
    tracks = []
    y = 0
    extent = pya.Box()
    for kind, units in rows:
        scratch = layout.create_cell("scratch")
        box = draw_row(layout, scratch, table, kind, units, (0, 0))[1]
        layout.delete_cell(scratch.cell_index())
        row_tracks, box = draw_row(layout, top, table, kind, units, (0, y - box.bottom))
        tracks += row_tracks
        extent += box
        y = box.top + ROW_GAP
    top_row = box

    # RESISTOR COLUMN
    # The resistors stand between the rows and the trunks, with their tracks under and over
    # the rows, which keeps the output tracks short.
    if side:
        kind, units = side
        column, box = draw_row(layout, top, table, kind, units, (extent.right + 2000, extent.bottom + 500),
                               top_floor=extent.top)
        tracks += column
        extent += box

    # TRUNKS
    nets = list(dict.fromkeys(net for net, _, _ in tracks))
    ports = PORTS[cell_name].split()
    nets.sort(key=lambda net: (net not in ports, ports.index(net) if net in ports else 0))
    channel = extent.right + 1500
    trunk_x = {net: channel + 1000 * index for index, net in enumerate(nets)}

    stubs = []
    if capacitor:
        stubs = draw_cap(layout, top, table, capacitor, trunk_x, top_row.center().y)

    for net, y, start in tracks:
        rect(layout, top, "metal2", pya.Box(start - 300, y - TRACK // 2, trunk_x[net] + 300, y + TRACK // 2))
        square(layout, top, "via2", trunk_x[net], y, VIA)
    for net in nets:
        ys = [y for name, y, _ in tracks if name == net] + [y for name, y in stubs if name == net]
        trunk = pya.Box(trunk_x[net] - TRACK // 2 - 50, min(ys) - 300, trunk_x[net] + TRACK // 2 + 50, max(ys) + 300)
        rect(layout, top, "metal3", trunk)
        if net in ports:
            pin = pya.Box(trunk.left, max(trunk.bottom, trunk.top - 1000), trunk.right, trunk.top)
            rect(layout, top, "metal3_pin", pin)
            top.shapes(layout.layer(*LAYERS["metal3_pin"])).insert(pya.Text(net, pya.Trans(pin.center())))

    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{cell_name}.gds")
    area = top.bbox().width() * top.bbox().height() / 1e6
    print(f"{cell_name}: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um, {area:.0f} um2")


for name in SIZES:
    draw(name)
