import os
import pya

# DEVICE SIZES
# name: (device, total width um, length um, fingers, drain, gate, source), as in the netlists.
# A resistor's drain is its top end and its source its bottom end. A capacitor's drain is its
# top plate and its source its bottom plate.
SIZES = {
    "ofc_pair": {
        "mp": ("nmos", 6, 0.5, 3, "SP", "FP", "srcp"),
        "mn": ("nmos", 6, 0.5, 3, "SN", "FN", "srcn"),
        "rdeg": ("rppd", 1, 4.2, 1, "srcp", None, "srcn"),
        "tailp": ("nmos", 12, 1, 3, "srcp", "NBG", "VSS"),
        "tailn": ("nmos", 12, 1, 3, "srcn", "NBG", "VSS"),
        "br": ("nmos", 4, 1, 1, "pr", "NBG", "VSS"),
        "pr": ("pmos", 4.5, 0.3, 1, "pr", "pr", "VDD"),
        "pp": ("pmos", 13.5, 0.3, 3, "SP", "pr", "VDD"),
        "pn": ("pmos", 13.5, 0.3, 3, "SN", "pr", "VDD"),
    },
    "gain_cell": {
        **{f"m1p_{unit}": ("nmos", 8.25, 0.13, 1, "dp", "INP", "tail") for unit in "abcd"},
        **{f"m1n_{unit}": ("nmos", 8.25, 0.13, 1, "dn", "INN", "tail") for unit in "abcd"},
        "tail": ("nmos", 64, 1, 16, "tail", "NBG", "VSS"),
        "qs1": ("nmos", 51.2, 0.4, 8, "OUTN", "VQS", "dp"),
        "qc1": ("nmos", 51.2, 0.4, 8, "OUTP", "VQC", "dp"),
        "qs2": ("nmos", 51.2, 0.4, 8, "OUTP", "VQS", "dn"),
        "qc2": ("nmos", 51.2, 0.4, 8, "OUTN", "VQC", "dn"),
        "bf": ("nmos", 4, 1, 1, "pf", "NBG", "VSS"),
        "pf": ("pmos", 4.5, 0.3, 1, "pf", "pf", "VDD"),
        "lfp": ("pmos", 22.5, 0.3, 5, "OUTP", "pf", "VDD"),
        "lfn": ("pmos", 22.5, 0.3, 5, "OUTN", "pf", "VDD"),
        "lcp": ("pmos", 22.5, 0.3, 5, "OUTP", "pb", "VDD"),
        "lcn": ("pmos", 22.5, 0.3, 5, "OUTN", "pb", "VDD"),
        # Sense arms. The ends alternate up and down from the output end, which stands at the
        # bottom, so each inner node joins two neighbouring ends on one short track.
        "rsp": ("rppd", 1, 18, 1, "sp", None, "OUTP"),
        "rsp_a": ("rsil", 0.5, 55, 1, "sp", None, "sp1"),
        "rsp_b": ("rsil", 0.5, 55, 1, "sp2", None, "sp1"),
        "rsp_c": ("rsil", 0.5, 55, 1, "sp2", None, "sp3"),
        "rsp_d": ("rsil", 0.5, 55, 1, "sense", None, "sp3"),
        "rsn": ("rppd", 1, 18, 1, "sn", None, "OUTN"),
        "rsn_a": ("rsil", 0.5, 55, 1, "sn", None, "sn1"),
        "rsn_b": ("rsil", 0.5, 55, 1, "sn2", None, "sn1"),
        "rsn_c": ("rsil", 0.5, 55, 1, "sn2", None, "sn3"),
        "rsn_d": ("rsil", 0.5, 55, 1, "sense", None, "sn3"),
        "cs": ("nmos", 1, 20, 1, "pd", "sense", "VSS"),
        "cr": ("nmos", 1, 20, 1, "pb", "VCM", "VSS"),
        "pd": ("pmos", 8, 2, 2, "pd", "pd", "VDD"),
        "pm": ("pmos", 8, 2, 2, "pb", "pd", "VDD"),
        "cpb": ("cmim", 18, 18, 1, "pb", None, "sense"),
    },
    "buffer": {
        "m_follow_p": ("nmos", 80, 0.25, 4, "VDD", "INP", "OUTP"),
        "m_follow_n": ("nmos", 80, 0.25, 4, "VDD", "INN", "OUTN"),
        "m_sink_p": ("nmos", 320, 1, 64, "OUTP", "NS", "VSS"),
        "m_sink_n": ("nmos", 320, 1, 64, "OUTN", "NS", "VSS"),
        "m_diode": ("nmos", 20, 1, 4, "NS", "NS", "VSS"),
        "m_copy": ("nmos", 2, 1, 1, "PD", "NBI", "VSS"),
        "m_turn": ("pmos", 4, 2, 1, "PD", "PD", "VDD"),
        "m_feed": ("pmos", 4, 2, 1, "NS", "PD", "VDD"),
    },
    "comparator": {
        # Prefilter arms. Each rppd xrf is three equal segments in series, which LVS merges.
        "rhp": ("rppd", 0.5, 12, 1, "TP", None, "VIP"),
        "rfp_a": ("rppd", 0.5, 39, 1, "TP", None, "fp1"),
        "rfp_b": ("rppd", 0.5, 39, 1, "fp2", None, "fp1"),
        "rfp_c": ("rppd", 0.5, 39, 1, "fp2", None, "FIP"),
        "rhn": ("rppd", 0.5, 12, 1, "HALF", None, "VIN"),
        "rfn_a": ("rppd", 0.5, 39, 1, "HALF", None, "fn1"),
        "rfn_b": ("rppd", 0.5, 39, 1, "fn2", None, "fn1"),
        "rfn_c": ("rppd", 0.5, 39, 1, "fn2", None, "FIN"),
        "cf1": ("cmim", 36, 36, 1, "FIP", None, "FIN"),
        "cf2": ("cmim", 36, 36, 1, "FIN", None, "FIP"),
        # Clock buffer
        "ckn1": ("nmos", 0.5, 0.13, 1, "CK1", "CLKC", "VSS"),
        "ckp1": ("pmos", 1, 0.13, 1, "CK1", "CLKC", "VDD"),
        "ckn2": ("nmos", 0.5, 0.13, 1, "CK2", "CK1", "VSS"),
        "ckp2": ("pmos", 1, 0.13, 1, "CK2", "CK1", "VDD"),
        "ckn3": ("nmos", 1.5, 0.13, 1, "CKB", "CK2", "VSS"),
        "ckp3": ("pmos", 3, 0.13, 1, "CKB", "CK2", "VDD"),
        # StrongARM core
        "tail": ("pmos", 8, 0.13, 4, "TS", "CKB", "VDD"),
        "inp": ("pmos", 16, 0.5, 8, "DA", "FIP", "TS"),
        "inn": ("pmos", 16, 0.5, 8, "DB", "FIN", "TS"),
        "lpa": ("pmos", 2, 0.3, 1, "LA", "LB", "DA"),
        "lpb": ("pmos", 2, 0.3, 1, "LB", "LA", "DB"),
        "lna": ("nmos", 1, 0.5, 1, "LA", "LB", "VSS"),
        "lnb": ("nmos", 1, 0.5, 1, "LB", "LA", "VSS"),
        "rda": ("nmos", 0.5, 0.13, 1, "DA", "CKB", "VSS"),
        "rdb": ("nmos", 0.5, 0.13, 1, "DB", "CKB", "VSS"),
        "rla": ("nmos", 0.5, 0.13, 1, "LA", "CKB", "VSS"),
        "rlb": ("nmos", 0.5, 0.13, 1, "LB", "CKB", "VSS"),
        # SR latch and output driver
        "sbn": ("nmos", 0.3, 0.13, 1, "SB", "LB", "VSS"),
        "sbp": ("pmos", 0.6, 0.13, 1, "SB", "LB", "VDD"),
        "rbn": ("nmos", 0.3, 0.13, 1, "RB", "LA", "VSS"),
        "rbp": ("pmos", 0.6, 0.13, 1, "RB", "LA", "VDD"),
        "q1p": ("pmos", 0.6, 0.13, 1, "Q", "SB", "VDD"),
        "q2p": ("pmos", 0.6, 0.13, 1, "Q", "QB", "VDD"),
        "q1n": ("nmos", 0.6, 0.13, 1, "Q", "SB", "NQ"),
        "q2n": ("nmos", 0.6, 0.13, 1, "NQ", "QB", "VSS"),
        "qb1p": ("pmos", 0.6, 0.13, 1, "QB", "RB", "VDD"),
        "qb2p": ("pmos", 0.6, 0.13, 1, "QB", "Q", "VDD"),
        "qb1n": ("nmos", 0.6, 0.13, 1, "QB", "RB", "NQB"),
        "qb2n": ("nmos", 0.6, 0.13, 1, "NQB", "Q", "VSS"),
        "on": ("nmos", 1, 0.13, 1, "CMPO", "QB", "VSS"),
        "op": ("pmos", 2, 0.13, 1, "CMPO", "QB", "VDD"),
        # Idle reset
        "idp": ("pmos", 1, 0.13, 1, "IL", "CK1", "VDD"),
        "idn": ("nmos", 0.15, 20, 1, "IL", "VDD", "VSS"),
        "idc": ("nmos", 8, 4, 1, "VSS", "IL", "VSS"),
        "irn": ("nmos", 0.3, 0.13, 1, "RST", "IL", "VSS"),
        "irp": ("pmos", 0.6, 0.13, 1, "RST", "IL", "VDD"),
        "rst": ("nmos", 0.6, 0.13, 1, "Q", "RST", "VSS"),
    },
}

# Ports in trunk order. The gain cell's and the buffer's rails run between their inputs and
# between their outputs.
PORTS = {
    "ofc_pair": "FP FN SP SN NBG VDD VSS",
    "gain_cell": "OUTP VDD OUTN INP VSS INN VQS VQC VCM NBG",
    "buffer": "OUTP VSS OUTN INP VDD INN NBI NCI",
    "comparator": "VIP VIN HALF CLKC CMPO VDD VSS",
}

# Trunk order where it differs from the ports' order. The capacitor pair is centred between
# FIP and FIN. RB and SB stand side by side between quiet trunks.
TRUNKS = {"comparator": "VIP VIN FIP FIN HALF RB SB VDD CKB VSS CLKC CMPO"}

# A track of the row's rail runs between these tracks wherever they would be neighbours.
# The comparator's clock must couple to both latch sides alike, since a kick on one side decides.
SHIELDED = [{"INP", "INN"}, {"OUTP", "OUTN"}, {"DA", "DB"}, {"LA", "LB"}]
SHIELDED += [{"CKB", net} for net in ("DA", "DB", "LA", "LB")]

# A rail track runs beside every track of the latch's inputs. A clock or latch node beside one
# would kick its inverter's input, LA or LB, through the inverter as evaluation starts.
LATCH_INPUTS = {"RB", "SB"}


# FLOORPLAN
# A unit is one PCell: (device, fingers), with "~" before the name for a dummy of one finger.
def whole(*names):
    return [(name, None) for name in names]


def dummy(name):
    return [("~" + name, 1)]


def fingers(table, name):
    return [name] * table[name][3]


def interleave(devices, size=1):
    # Each device is a list of units of size fingers. The order reverses at every unit (ABBA),
    # and an odd unit count leaves the centroids a fraction of a pitch apart.
    units = []
    for index, step in enumerate(zip(*devices)):
        units += [(name, size) for name in (step if index % 2 == 0 else step[::-1])]
    return dummy(devices[0][0]) + units + dummy(devices[0][0])


def floorplan(cell):
    # A row is (kind, units, side of its sources). Rows stack upwards and stand flush right. The
    # resistor column stands beyond the trunks, and the rows after it span the whole cell.
    table = SIZES[cell]
    if cell == "ofc_pair":
        pair = interleave([fingers(table, "mp"), fingers(table, "mn")])
        tails = interleave([fingers(table, "tailp"), fingers(table, "tailn")])
        return [
            ("nmos", pair + whole("rdeg") + tails + whole("br"), "bottom"),
            ("pmos", whole("pp", "pr", "pn"), "top"),
        ], None
    if cell == "buffer":
        # The sinks fill four rows, each with a quarter of each sink in units of four fingers.
        # The followers' sources are the outputs, so they go up, and their drains down to VDD.
        quarters = [[name] * (table[name][3] // 16) for name in ("m_sink_p", "m_sink_n")]
        sinks = interleave(quarters, 4)
        followers = interleave([fingers(table, "m_follow_p"), fingers(table, "m_follow_n")])
        return [("nmos", sinks + whole("m_diode", "m_copy"), "bottom")] + [("nmos", sinks, "bottom")] * 3 + [
            ("pmos", whole("m_feed", "m_turn"), "top"),
            ("nmos", followers, "top"),
        ], None
    if cell == "comparator":
        logic_n = whole("ckn1", "ckn2", "ckn3", "q1n", "q2n", "qb1n", "qb2n", "on", "irn", "rst", "idn", "idc")
        logic_p = whole("ckp1", "ckp2", "ckp3", "q1p", "q2p", "qb1p", "qb2p", "op", "idp", "irp")
        arms = whole("rhp", "rfp_a", "rfp_b", "rfp_c", "rfn_c", "rfn_b", "rfn_a", "rhn")
        # The StrongARM's left half, outer end first. Its mirror image is the right half, so the
        # tail and each input device give half their fingers to each side, and the input rows
        # form a cross-quad. The SR latch's input inverters stand in the core, on LA and LB.
        strongarm = [
            ("nmos", dummy("rda") + whole("rbn", "rda", "rla", "lna"), "bottom"),
            ("pmos", dummy("lpa") + whole("rbp", "lpa") + [("tail", 2)], "top"),
            ("pmos", dummy("inn") + [("inn", 4)], "top"),
            ("pmos", dummy("inp") + [("inp", 4)], "top"),
        ]
        return [
            ("nmos", logic_n, "bottom"),
            ("pmos", logic_p, "top"),
            ("strongarm", strongarm, None),
            ("resistor", dummy("rhp") + arms + dummy("rhn"), "bottom"),
        ], ("cf1", "cf2")
    pair = [[f"m1p_{unit}" for unit in "abcd"], [f"m1n_{unit}" for unit in "abcd"]]
    quad = [fingers(table, name) for name in ("qs1", "qc1", "qs2", "qc2")]
    loads = [fingers(table, name) for name in ("lfp", "lcp", "lcn", "lfn")]
    arms = [f"rs{side}{segment}" for side in "pn" for segment in ("", "_a", "_b", "_c", "_d")]
    return [
        ("pmos", dummy("pd") + whole("pd", "pm") + dummy("pd") + whole("pf") + interleave(loads), "top"),
        ("nmos", interleave(quad), "top"),
        ("nmos", interleave(pair) + whole("tail", "bf"), "bottom"),
        # An rsil dummy left of the arms and an rppd dummy right of them give both arms the
        # same neighbours.
        ("resistor", dummy("rsp_d") + whole(*arms) + dummy("rsp"), "bottom"),
        ("nmos", dummy("cs") + whole("cs", "cr") + dummy("cs"), "bottom"),
    ], "cpb"


# DRAWING RULES (nm)
PITCH = 800        # track pitch
TRACK = 300        # Metal2 track width, Metal3 trunk width
PAD = 340          # Metal1 and poly pad under a contact or via
CUT = 160          # contact
VIA = 190          # via1 and via2
CLEAR = 700        # device edge to its first track
GAP = {"nmos": 300, "pmos": 300, "rppd": 800, "rsil": 800}
ROW_GAP = 1500
REACH = 20000      # the kit's latch-up rules: every part of a diffusion within 20 um of a tie
TIE = {"nmos": "VSS", "pmos": "VDD", "resistor": "VSS"}
TAP = {"nmos": "ptap1", "pmos": "ntap1", "resistor": "ptap1"}
RESISTORS = {"rppd", "rsil"}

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
    if finger < 150 or abs(finger * total - width * 1000) > width * 5:
        raise SystemExit(f"{name}: finger width {finger} nm")
    if device in RESISTORS:
        return pcell(layout, device, {"w": um(width), "l": um(length), "b": "0"}), device, (drain, gate, source)
    params = {"w": um(finger * count / 1000), "l": um(length), "ng": str(count)}
    return pcell(layout, device, params), device, (drain, gate, source)


def shield(nets):
    spaced = []
    for net in nets:
        if spaced and ({spaced[-1], net} in SHIELDED or {spaced[-1], net} & LATCH_INPUTS):
            spaced.append(None)
        spaced.append(net)
    return spaced


# ROW
# Gates and resistor tops reach tracks above the row, drains and resistor bottoms reach tracks
# below it, sources go to the side that the row names, and the substrate or well tap is the
# lowest track. A drain that feeds a gate in its own row (a diode or a mirror output) goes up
# to that gate's track. Port tracks lie nearest the devices, which keeps their straps short.
# With the sources on the other side, no drain strap runs beside a source strap.
def draw_row(layout, top, table, kind, units, sources, origin, ports, top_floor=None):
    x0, y0 = origin
    pins = []
    flat = []
    x = x0
    previous = None
    diffusion_tops = []
    gates = {table[name][5] for name, _ in units if not name.startswith("~")}
    for unit in units:
        cell, device, (drain, gate, source) = unit_cell(layout, table, unit)
        side, drain_side = sources, "top" if drain in gates else "bottom"
        if unit[0].startswith("~"):
            # A dummy stays below. Raised, its source or drain would share a track with its
            # own gate and crowd that contact.
            drain = gate = source = TIE[kind]
            side = drain_side = "bottom"
        elif device not in RESISTORS and table[unit[0]][2] < 0.5:
            # A gate this short leaves little room beside its contact for a strap going up to a
            # higher track. Below 0.3 um the source and drain stay below, and below 0.5 um only a
            # diode's drain rises.
            if table[unit[0]][2] < 0.3:
                side = drain_side = "bottom"
            elif drain != gate:
                drain_side = "bottom"
        if previous:
            x += max(GAP[previous], GAP[device])
        previous = device

        # A resistor in a transistor row lies flat, top end to the left. Both its ends reach
        # the first two tracks below the row, so the two nets that it joins are wired alike.
        lying = device in RESISTORS and kind != "resistor"
        rotation = pya.Trans(pya.Trans.R90 if lying else pya.Trans.R0)
        bbox = cell.bbox().transformed(rotation)
        place = pya.Trans(pya.Vector(x - bbox.left, y0 - bbox.bottom if lying else y0)) * rotation
        top.insert(pya.CellInstArray(cell.cell_index(), place))
        metal = [polygon.bbox().transformed(place) for polygon in boxes(layout, cell, "metal1")]
        diffusion_tops += [polygon.bbox().transformed(place).top for polygon in boxes(layout, cell, "activ")]
        if lying:
            flat += [drain, source]
            metal.sort(key=lambda box: box.left)
            pins.append(("bottom", "metal1", metal[0], drain))
            pins.append(("bottom", "metal1", metal[-1], source))
        elif device in RESISTORS:
            metal.sort(key=lambda box: box.bottom)
            pins.append(("bottom", "metal1", metal[0], source))
            pins.append(("top", "metal1", metal[-1], drain))
        else:
            for index, box in enumerate(metal):
                pins.append((side, "metal1", box, source) if index % 2 == 0 else (drain_side, "metal1", box, drain))
            for polygon in boxes(layout, cell, "poly"):
                pins.append(("top", "poly", polygon.bbox().transformed(place), gate))
        x += bbox.width()
    x1 = x

    # TRACK POSITIONS
    tie = TIE[kind]
    below = [net for side, _, _, net in pins if side == "bottom" and net != tie]
    below = list(dict.fromkeys(flat + sorted(below, key=lambda net: net not in ports))) + [tie]
    # Raised sources and drains take the first tracks above, so their straps pass no other
    # gate's contact.
    raised = {net for side, layer, _, net in pins if (side, layer) == ("top", "metal1")}
    above = [net for side, _, _, net in pins if side == "top"]
    above = list(dict.fromkeys(sorted(above, key=lambda net: (net not in raised, net not in ports))))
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
    # A tap spans the row on its track, with vias to the track clear of the tie's own straps.
    tap = pcell(layout, TAP[kind], {"w": um((x1 - x0) / 1000), "l": "1u"})

    def place_tap(y, strapped=()):
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(pya.Point(x0, y - 500))))
        for x in range(x0 + 500, x1 - 300, 2000):
            if all(abs(x - other) > 600 for other in strapped):
                square(layout, top, "via1", x, y, VIA)

    tap_y = tracks[("bottom", tie)]
    place_tap(tap_y, [box.center().x for side, _, box, net in pins if (side, net) == ("bottom", tie)])
    # Fingers too long for the tap below to reach their far ends get a second tap above the
    # row's top tracks, on a rail track of its own.
    high_track = high + PITCH * max(len(above) - 1, 0)
    second_tap = []
    if diffusion_tops and max(diffusion_tops) - (tap_y + 500) > REACH:
        second_tap = [high_track + PITCH + PITCH // 2]
        place_tap(second_tap[0])
    if kind == "pmos":
        well_top = max(box.top for side, layer, box, _ in pins if layer == "poly") + 400
        well_top = max([well_top] + [y + 800 for y in second_tap])
        rect(layout, top, "nwell", pya.Box(x0 - 600, tap_y - 800, x1 + 600, well_top))

    # PIN STRAPS
    # A short diode's drain and gate meet too close for two vias, and so do the fingers of a
    # short gate. One pad then spans both, and only the first via is drawn.
    pads = {}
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
        near = [pad for pad in pads.get(y, []) if abs(pad[0] - center) < (PAD + 180 if layer == pad[1] == "poly" else VIA + 220)]
        pads.setdefault(y, []).append((center, layer))
        if near:
            x, other = min(near, key=lambda pad: abs(pad[0] - center))
            bar = pya.Box(min(x, center) - PAD // 2, y - PAD // 2, max(x, center) + PAD // 2, y + PAD // 2)
            rect(layout, top, "metal1", bar)
            if layer == other == "poly":
                rect(layout, top, "poly", bar)
            continue
        square(layout, top, "metal1", center, y, PAD)
        square(layout, top, "via1", center, y, VIA)

    # A track spans its pins. One that reaches a trunk also runs on to it.
    spans = {}
    for side, _, box, net in pins:
        left, right = spans.get((side, net), (box.center().x, box.center().x))
        spans[(side, net)] = (min(left, box.center().x), max(right, box.center().x))
    spans[("bottom", tie)] = (x0, x1)
    extent = pya.Box(x0, tap_y - 1000, x1, max([high_track + 500] + [y + 1000 for y in second_tap]))
    routed = [(net, tracks[(side, net)], *spans[(side, net)]) for side, net in tracks]
    return routed + [(tie, y, x0, x1) for y in shields + second_tap], extent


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


# The second half is the first turned by 180 degrees about a point between the plates' trunks,
# so each input has one top plate and one bottom plate, wired alike. The turn also lowers the
# second half by 4 um, which keeps the two top plates' via stacks apart.
def draw_cap_pair(layout, top, table, names, trunk_x, y):
    first, second = (table[name] for name in names)
    if first[1:3] != second[1:3] or first[4::2] != second[6:3:-2]:
        raise SystemExit(f"{names}: the halves differ")
    half = layout.create_cell(f"{top.name}_cap_half")
    stubs = draw_cap(layout, half, table, names[0], trunk_x, y)
    turn = pya.Trans(pya.Trans.R180, pya.Vector(trunk_x[first[4]] + trunk_x[first[6]], 2 * y - 4000))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(half.cell_index(), turn))
    other = {first[4]: first[6], first[6]: first[4]}
    return stubs + [(other[net], 2 * y - 4000 - stub_y) for net, stub_y in stubs]


# STRONGARM
# The left half is drawn once and placed twice, the second copy mirrored about the centre line,
# so every A net is drawn as exactly the mirror of its B net. Each A or B net of the half joins
# its tracks on a Metal3 strap in the gap at the centre. TS has one strap on the centre line,
# and CKB and the rails run the whole width to their trunks.
STRAPS = ["LA", "LB", "DA", "DB", "FIP", "FIN", "RB"]  # from the centre outwards
CENTRE_GAP = 12800  # seven straps a side and room to the devices


def strap(layout, cell, x, ys, vias):
    rect(layout, cell, "metal3", pya.Box(x - TRACK // 2, min(ys) - 300, x + TRACK // 2, max(ys) + 300))
    for y in vias:
        square(layout, cell, "via2", x, y, VIA)


def wire(layout, cell, y, start, end, vias=()):
    rect(layout, cell, "metal2", pya.Box(start - 300, y - TRACK // 2, end + 300, y + TRACK // 2))
    for x in vias:
        square(layout, cell, "via2", x, y, VIA)


def draw_strongarm(layout, top, table, rows, ports, right, bottom):
    half = layout.create_cell(f"{top.name}_strongarm")
    offset = {net: PITCH * (index + 1) for index, net in enumerate(STRAPS)}
    inner = -CENTRE_GAP // 2

    # HALF ROWS
    # The exits to the SR latch take three tracks under the first row, and the crossings of LA,
    # LB, DA and DB take seven between the second and third rows.
    placed = []
    y = bottom + 1900
    for index, (kind, units, sources) in enumerate(rows):
        scratch = layout.create_cell("scratch")
        box = draw_row(layout, scratch, table, kind, units, sources, (0, 0), ports)[1]
        layout.delete_cell(scratch.cell_index())
        row_tracks, box = draw_row(layout, half, table, kind, units, sources, (inner - box.width(), y - box.bottom), ports)
        placed.append((row_tracks, box))
        y = box.top + ROW_GAP
        if index == 1:
            band = [box.top + 500 + PITCH * level for level in range(7)]
            y = band[-1] + 500
    outer = min(box.left for _, box in placed)
    tie = min(track_y for _, track_y, _, _ in placed[0][0])
    exits = [tie - PITCH * level for level in (1, 2, 3)]
    inputs = [placed[-1][1].top + 500 + PITCH * level for level in range(4)]

    # STRAPS AND TRACKS
    levels = {"LA": band[1:3], "LB": band[1:3], "DA": band[4:6], "DB": band[4:6],
              "FIP": inputs[1:3], "FIN": inputs[1:3], "RB": exits[:2]}
    ys = {net: list(levels[net]) for net in STRAPS}
    shared = []
    stem = []
    for row_tracks, _ in placed:
        for net, track_y, start, end in row_tracks:
            if net in offset:
                wire(layout, half, track_y, start, -offset[net], [-offset[net]])
                ys[net].append(track_y)
            elif net == "TS":
                wire(layout, half, track_y, start, 0)
                stem.append(track_y)
            else:
                shared.append((net, track_y))
    for net in STRAPS:
        strap(layout, half, -offset[net], ys[net], [])

    center = right + outer
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Vector(center, 0))))
    top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, pya.Vector(center, 0))))
    strap(layout, top, center, stem, stem)

    # CROSSINGS
    # A net that crosses the centre line can't be its partner's exact mirror there. Each pair
    # therefore crosses on two neighbouring tracks between rail tracks, each net joining its own
    # inner strap on one side to its partner's outer strap on the other, so both nets pass under
    # the same straps and differ only by one pitch in height.
    for first, second, level in (("LA", "LB", 1), ("DA", "DB", 4)):
        near, far = offset[first], offset[second]
        wire(layout, top, band[level], center - near, center + far, [center - near, center + far])
        wire(layout, top, band[level + 1], center - far, center + near, [center - far, center + near])

    # EXITS
    # FIP and FIN leave on one such pair, and RB and SB on another with a stub that makes SB as
    # long as RB.
    near, far = offset["FIP"], offset["FIN"]
    for x, y in ((center - near, inputs[1]), (center + far, inputs[1]), (center - far, inputs[2]), (center + near, inputs[2])):
        square(layout, top, "via2", x, y, VIA)
    square(layout, top, "via2", center - offset["RB"], exits[0], VIA)
    square(layout, top, "via2", center + offset["RB"], exits[1], VIA)
    left, right = center + outer, center - outer
    tracks = [("FIP", inputs[1], center - far, center + far), ("FIN", inputs[2], center - far, center + far)]
    tracks += [("RB", exits[0], center - offset["RB"], center - offset["RB"]), ("SB", exits[1], center - offset["RB"], center + offset["RB"])]

    # Rails, rail tracks and CKB
    tracks += [(net, track_y, left, right) for net, track_y in shared]
    tracks += [("VDD", track_y, left, right) for track_y in (band[0], band[3], band[6], inputs[0], inputs[3])]
    tracks += [("VSS", exits[2], left, right)]
    return tracks, pya.Box(left, exits[2] - 500, right, inputs[3] + 500)


# ROWS AND RESISTOR COLUMN
# Rows stand flush right. The resistor column stands beyond the trunk channel, which is room
# wide, and its tracks lie under and over the rows before it, because they cross the channel.
def arrange(layout, top, table, rows, ports, room):
    tracks = []
    extent = pya.Box()
    channel = None
    top_row = None
    for kind, units, sources in rows:
        if kind == "resistor":
            channel = extent.right + 1500
            row_tracks, box = draw_row(layout, top, table, kind, units, sources, (channel + room + 1000, extent.bottom + 500),
                                       ports, top_floor=extent.top)
        elif kind == "strongarm":
            row_tracks, box = draw_strongarm(layout, top, table, units, ports, extent.right, extent.top + ROW_GAP)
            top_row = box
        else:
            scratch = layout.create_cell("scratch")
            box = draw_row(layout, scratch, table, kind, units, sources, (0, 0), ports)[1]
            layout.delete_cell(scratch.cell_index())
            x = 0 if extent.empty() else extent.right - box.right
            y = 0 if extent.empty() else extent.top + ROW_GAP
            row_tracks, box = draw_row(layout, top, table, kind, units, sources, (x, y - box.bottom), ports)
            top_row = box
        tracks += row_tracks
        extent += box
    return tracks, channel or extent.right + 1500, top_row


def draw(cell_name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell_name)
    table = SIZES[cell_name]
    rows, capacitor = floorplan(cell_name)
    ports = PORTS[cell_name].split()

    # TRUNKS
    # A net on one track, with no port or plate on it, needs no trunk. Its track spans its pins.
    # A first placement counts the trunks, which sets the channel's width.
    scratch = layout.create_cell("scratch")
    names = [net for net, _, _, _ in arrange(layout, scratch, table, rows, ports, 0)[0]]
    layout.delete_cell(scratch.cell_index())
    if layout.has_cell("scratch_strongarm"):
        layout.prune_cell(layout.cell("scratch_strongarm").cell_index(), -1)
    capacitors = [capacitor] if isinstance(capacitor, str) else list(capacitor or [])
    plates = {net for name in capacitors for net in table[name][4::2]}
    nets = [net for net in dict.fromkeys(names + ports) if names.count(net) > 1 or net in plates or net in ports]
    order = TRUNKS.get(cell_name, PORTS[cell_name]).split()
    nets.sort(key=lambda net: (net not in order, order.index(net) if net in order else 0))
    tracks, channel, top_row = arrange(layout, top, table, rows, ports, 1000 * len(nets))
    trunk_x = {net: channel + 1000 * index for index, net in enumerate(nets)}

    # The comparator's pair stands above every track, so no wire runs under its plates.
    stubs = []
    if len(capacitors) == 2:
        plate = 1000 * table[capacitors[0]][2]
        stubs = draw_cap_pair(layout, top, table, capacitors, trunk_x, max(y for _, y, _, _ in tracks) + 6000 + plate // 2)
    elif capacitor:
        stubs = draw_cap(layout, top, table, capacitor, trunk_x, top_row.center().y)

    for net, y, start, end in tracks:
        if net in trunk_x:
            start, end = min(start, trunk_x[net]), max(end, trunk_x[net])
            square(layout, top, "via2", trunk_x[net], y, VIA)
        rect(layout, top, "metal2", pya.Box(start - 300, y - TRACK // 2, end + 300, y + TRACK // 2))
    # A port that the block leaves unused (the buffer's NCI) still needs a labelled shape for
    # LVS, so it gets a short trunk at the level of the highest track.
    for net in nets:
        ys = [y for name, y, _, _ in tracks if name == net] + [y for name, y in stubs if name == net]
        ys = ys or [max(y for _, y, _, _ in tracks)]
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
