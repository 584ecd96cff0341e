# ==============================================================================
# csa_core.py -- draws the CSA core from the PDK's PCells
# ==============================================================================
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/csa_core.py

import os

import pya

OUTPUT = "build/gds/csa_core.gds"
PORTS  = ["in", "ref", "out", "x", "vdd", "vss", "pbf", "ibf", "pcasf", "freff", "ncasmf", "nf"]

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Every size must equal the schematic's (LVS compares them), and the nets are
# in the schematic's order: drain gate source body, or the two terminals with
# the MIM's top plate first.

# name         type      nets                           w (um)    l (um)    ng
DEVICES = {
    "xmtail": ("pmos",   "tail pbf vdd vdd",            1360,     0.5,      170),
    "xmin":   ("pmos",   "foldx in tail tail",          5040,     0.2,      504),
    "xmref":  ("pmos",   "foldm ref tail tail",         5040,     0.2,      504),
    "xmsx":   ("nmos",   "foldx ibf sx vss",            888,      0.5,      222),
    "xrsx":   ("rppd",   "sx vss",                      30.8,     19.2,     1),
    "xmsm":   ("nmos",   "foldm ibf sm vss",            888,      0.5,      222),
    "xrsm":   ("rppd",   "sm vss",                      30.8,     19.2,     1),
    "xmcx":   ("nmos",   "x ncasx foldx vss",           800,      0.3,      80),
    "xmcm":   ("nmos",   "pm ncasmf foldm vss",         800,      0.3,      80),
    "xmatx":  ("pmos",   "atx pbf vdd vdd",             96,       0.5,      12),
    "xmax1":  ("pmos",   "adx freff atx vdd",           180,      1.5,      18),
    "xmax2":  ("pmos",   "ncasx foldx atx vdd",         180,      1.5,      18),
    "xmax3":  ("nmos",   "adx adx vss vss",             7.6,      2.0,      2),
    "xmax4":  ("nmos",   "ncasx adx vss vss",           7.6,      2.0,      2),
    "xccx1":  ("cmim",   "ncasx vss",                   57.7,     57.7,     1),
    "xccx2":  ("cmim",   "ncasx vss",                   57.7,     57.7,     1),
    "xmlm":   ("pmos",   "pm pm vdd vdd",               400,      1.0,      40),
    "xmlx":   ("pmos",   "pcx pm vdd vdd",              400,      1.0,      40),
    "xmkx":   ("pmos",   "x pcasf pcx vdd",             400,      0.5,      40),
    "xmfol":  ("nmos",   "vdd x out vss",               200,      0.3,      40),
    "xmfs":   ("nmos",   "out nf vss vss",              96,       0.5,      24),
    "xccomp": ("cmim",   "x vss",                       36.5,     36.5,     1),
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Rows from the bottom up. A segment is a pattern over its devices (letters in
# order), and the fingers of one unit PCell. A device's units are shared evenly
# among the segments that name it, and each segment repeats its pattern until
# every letter has its share. Every MOS row gets a dummy at each end, tied to the
# row's dummy net on every terminal.

# row           well     dummy    segments: (pattern, devices, fingers a unit)
ROWS = [
    ("caps",       None,    None,    [("ABC",  ["xccx1", "xccomp", "xccx2"], 1)]),
    ("degen",      None,    None,    [("AB",   ["xrsx", "xrsm"], 1)]),
    ("sink_0",     None,    "vss",   [("ABBA", ["xmsx", "xmsm"], 3)]),
    ("sink_1",     None,    "vss",   [("BAAB", ["xmsx", "xmsm"], 3)]),
    ("cascode",    None,    "vss",   [("ABBA", ["xmcx", "xmcm"], 4), ("A", ["xmfol"], 4),
                                      ("A",    ["xmfs"], 4), ("ABBA", ["xmax3", "xmax4"], 1)]),
    ("pair_0",     "tail",  "tail",  [("ABBA", ["xmin", "xmref"], 6)]),
    ("pair_1",     "tail",  "tail",  [("BAAB", ["xmin", "xmref"], 6)]),
    ("pair_2",     "tail",  "tail",  [("ABBA", ["xmin", "xmref"], 6)]),
    ("pair_3",     "tail",  "tail",  [("BAAB", ["xmin", "xmref"], 6)]),
    ("pair_4",     "tail",  "tail",  [("ABBA", ["xmin", "xmref"], 6)]),
    ("pair_5",     "tail",  "tail",  [("BAAB", ["xmin", "xmref"], 6)]),
    ("tail",       "vdd",   "vdd",   [("A",    ["xmtail"], 5)]),
    ("boost",      "vdd",   "vdd",   [("A",    ["xmatx"], 3), ("ABBA", ["xmax1", "xmax2"], 3)]),
    ("load",       "vdd",   "vdd",   [("ABBA", ["xmlm", "xmlx"], 4), ("A", ["xmkx"], 4)]),
]

# ------------------------------------------------------------------------------
# Rules of the drawing (um)
# ------------------------------------------------------------------------------
TRACK_WIDTH   = 0.6      # Metal2 tracks along each row
TRACK_PITCH   = 1.2
TRUNK_WIDTH   = 0.8      # Metal3 trunks in the channel at the left
TRUNK_PITCH   = 1.6
TRACK_MARGIN  = 1.0      # from a row's shapes to its nearest track
ROW_GAP       = 2.0      # between one row's tracks and the next row's
UNIT_GAP      = 0.5      # between the Activ of neighbouring units
TAP_GAP       = 1.2      # from the last unit to the well or substrate tap
PASSIVE_GAP   = 4.0      # between resistors or capacitors
STUB_WIDTH    = 0.2      # Metal1 from a strip or gate contact to its track
GATE_BAR      = (0.10, 0.50)   # above Activ, overlapping the poly ends
TAP_SPACING   = 30.0     # longest run of units between two taps
NWELL_MARGIN  = 1.5      # keeps the taps' nBuLay inside the generated one (NBL.a)
PSD_MARGIN    = (0.18, 0.30)
MIM_AREA_MAX  = 5625.0   # one cap_cmim device (MIM.g), about 8.4 pF
DBU           = 0.001

LAYERS = {
    "GatPoly":      (5, 0),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "Metal2.label": (10, 25),
    "Metal3":       (30, 0),
    "pSD":          (14, 0),
    "NWell":        (31, 0),
    "Metal5":       (67, 0),
    "TopMetal1":    (126, 0),
}

# ------------------------------------------------------------------------------
# Layout and helpers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = DBU
layout.technology_name = "sg13g2"
top = layout.create_cell("csa_core")
layer_index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
pcell_cache = {}


def um(value):
    return int(round(value / DBU))


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcell_cache:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s not found; is KLAYOUT_PATH set?" % name)
        pcell_cache[key] = cell
    return pcell_cache[key]


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    boxes = [polygon.bbox() for polygon in region.merged().each()]
    return sorted(([b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU] for b in boxes))


def via(bottom, top_layer, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer,
                vn_columns=columns, vn_rows=rows), x, y)


def size(value):
    return "%.6gu" % value


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# A unit is one placed PCell. Its terminals are (net, side, x, y, kind): side
# "below" or "above" names the row's track group that the terminal reaches, and
# kind names the layer of the stub.

class Unit:
    def __init__(self, cell, width, bottom, top_edge, terminals, gate_bar=None):
        self.cell, self.width = cell, width
        self.bottom, self.top = bottom, top_edge
        self.terminals = terminals
        self.gate_bar = gate_bar


def mos_unit(device, fingers, dummy_net=None):
    kind, nets, w, l, ng = DEVICES[device]
    drain, gate, source, body = nets.split()
    finger_width = w / ng
    cell = pcell(kind, w=size(finger_width * fingers), l=size(l), ng=fingers)
    strips = shapes_of(cell, "Metal1")
    poly = shapes_of(cell, "GatPoly")
    activ_top = finger_width
    terminals = []
    for index, strip in enumerate(strips):
        net = dummy_net or (source if index % 2 == 0 else drain)
        terminals.append((net, "below", (strip[0] + strip[2]) / 2, strip[1], "mos_strip"))
    centre = (poly[0][0] + poly[-1][2]) / 2
    terminals.append((dummy_net or gate, "above", centre, activ_top, "mos_gate"))
    gate_bar = (poly[0][0], poly[-1][2], activ_top)
    return Unit(cell, strips[-1][2] + strips[0][0], 0.0, activ_top + GATE_BAR[1], terminals, gate_bar)


def resistor_unit(device):
    kind, nets, w, l, _ = DEVICES[device]
    node_a, node_b = nets.split()
    cell = pcell(kind, w=size(w), l=size(l), b=0)
    pads = shapes_of(cell, "Metal1")
    low, high = pads[0], pads[-1]
    terminals = [(node_b, "below", w / 2, low[1], "metal1_pad"),
                 (node_a, "above", w / 2, high[3], "metal1_pad")]
    return Unit(cell, w, low[1], high[3], terminals)


def capacitor_unit(device):
    _, nets, w, l, _ = DEVICES[device]
    top_net, bottom_net = nets.split()
    if w * l > MIM_AREA_MAX:
        raise ValueError("%s: %.0f um2 is over the largest MIM device; split it into "
                         "parallel instances in the schematic" % (device, w * l))
    cell = pcell("cmim", w=size(w), l=size(l))
    plate = shapes_of(cell, "Metal5")[0]
    top_plate = shapes_of(cell, "TopMetal1")[0]
    terminals = [(bottom_net, "below", w / 2, plate[1], "metal5_plate"),
                 (top_net, "above", w / 2, top_plate[3], "topmetal1_plate")]
    return Unit(cell, w, plate[1], plate[3], terminals)


def tap_unit(well_net):
    if well_net:
        cell = pcell("ntap1", w="1u", l="1u")
        net = well_net
    else:
        cell = pcell("ptap1", w="1u", l="1u")
        net = "vss"
    return Unit(cell, 1.0, 0.0, 1.0, [(net, "below", 0.5, 0.03, "metal1_pad")])


def is_transistor(device):
    return DEVICES[device][0] in ("pmos", "nmos")


def unit_of(device, fingers):
    kind = DEVICES[device][0]
    if kind in ("pmos", "nmos"):
        return mos_unit(device, fingers)
    if kind == "rppd":
        return resistor_unit(device)
    return capacitor_unit(device)


def unit_count(device, fingers):
    if is_transistor(device):
        ng = DEVICES[device][4]
        if ng % fingers:
            raise ValueError("%s: %d fingers do not split into units of %d" % (device, ng, fingers))
        return ng // fingers
    return 1


# ------------------------------------------------------------------------------
# Interleaving
# ------------------------------------------------------------------------------
def segment_sequence(pattern, devices, quota):
    letters = {chr(ord("A") + index): device for index, device in enumerate(devices)}
    left = dict(quota)
    sequence = []
    limit = 4 * sum(left.values()) + len(pattern)
    step = 0
    while any(left.values()) and step < limit:
        device = letters[pattern[step % len(pattern)]]
        if left[device]:
            sequence.append(device)
            left[device] -= 1
        step += 1
    if any(left.values()):
        raise ValueError("pattern %s leaves units unplaced" % pattern)
    return sequence


appearances = {}
for _, _, _, segments in ROWS:
    for pattern, devices, fingers in segments:
        for device in devices:
            appearances[device] = appearances.get(device, 0) + 1

missing = [device for device in DEVICES if device not in appearances]
if missing:
    raise ValueError("not placed: %s" % ", ".join(missing))

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
tracks = []          # (net, y, x_end)
row_y = 0.0

nets = sorted({net for entry in DEVICES.values() for net in entry[1].split()})
trunk_x = {net: (index + 0.5) * TRUNK_PITCH for index, net in enumerate(nets)}
row_x = len(nets) * TRUNK_PITCH + 2.0

for row_name, well_net, dummy_net, segments in ROWS:
    is_mos = all(is_transistor(device) for _, devices, _ in segments for device in devices)

    # units in pattern groups, dummies at both ends
    groups = []
    for pattern, devices, fingers in segments:
        for device in devices:
            if unit_count(device, fingers) % appearances[device]:
                raise ValueError("%s: units do not split evenly over its rows" % device)
        quota = {device: unit_count(device, fingers) // appearances[device] for device in devices}
        sequence = segment_sequence(pattern, devices, quota)
        for start in range(0, len(sequence), len(pattern)):
            groups.append([unit_of(device, fingers) for device in sequence[start:start + len(pattern)]])
    if is_mos:
        groups.insert(0, [mos_unit(segments[0][1][0], segments[0][2], dummy_net)])
        groups.append([mos_unit(segments[-1][1][-1], segments[-1][2], dummy_net)])

    # placement along the row
    # Taps go between pattern groups only, so that every group keeps its own
    # centroid, and close enough for the latch-up rules (LU.a, LU.b).
    placed, runs = [], []
    x = row_x
    if is_mos:
        tap = tap_unit(well_net)
        placed.append((tap, x))
        x += tap.width + TAP_GAP
        run_start, since_tap = x, 0.0
        for group in groups:
            group_width = sum(unit.width for unit in group) + UNIT_GAP * (len(group) - 1)
            if since_tap > 0 and since_tap + group_width > TAP_SPACING:
                runs.append((run_start, x - UNIT_GAP))
                x += TAP_GAP - UNIT_GAP
                placed.append((tap, x))
                x += tap.width + TAP_GAP
                run_start, since_tap = x, 0.0
            for unit in group:
                placed.append((unit, x))
                x += unit.width + UNIT_GAP
            since_tap += group_width + UNIT_GAP
        runs.append((run_start, x - UNIT_GAP))
        x += TAP_GAP - UNIT_GAP
        placed.append((tap, x))
        x += tap.width
    else:
        for group in groups:
            for unit in group:
                placed.append((unit, x))
                x += unit.width + PASSIVE_GAP
        x -= PASSIVE_GAP
    row_end = x

    # track groups
    below_nets = sorted({t[0] for unit, _ in placed for t in unit.terminals if t[1] == "below"})
    above_nets = sorted({t[0] for unit, _ in placed for t in unit.terminals if t[1] == "above"})
    bottom = min(unit.bottom for unit, _ in placed)
    height = max(unit.top for unit, _ in placed)
    base = row_y + TRACK_MARGIN + len(below_nets) * TRACK_PITCH - bottom
    track_y = {}
    for index, net in enumerate(below_nets):
        track_y[(net, "below")] = base + bottom - TRACK_MARGIN - (index + 0.5) * TRACK_PITCH
    for index, net in enumerate(above_nets):
        track_y[(net, "above")] = base + height + TRACK_MARGIN + (index + 0.5) * TRACK_PITCH
    for (net, side), y in track_y.items():
        tracks.append((net, y, row_end))

    # units, stubs and vias
    for unit, ux in placed:
        place(unit.cell, ux, base)
        if unit.gate_bar:
            poly_left, poly_right, activ_top = unit.gate_bar
            rect("GatPoly", ux + poly_left, base + activ_top + GATE_BAR[0],
                 ux + poly_right, base + activ_top + GATE_BAR[1])
        for net, side, tx, ty, kind in unit.terminals:
            x_net, y_start, y_track = ux + tx, base + ty, track_y[(net, side)]
            if kind == "mos_strip":
                rect("Metal1", x_net - 0.08, y_start, x_net + 0.08, y_track)
                via("Metal1", "Metal2", x_net, y_track)
            elif kind == "mos_gate":
                y_contact = y_start + sum(GATE_BAR) / 2
                via("GatPoly", "Metal1", x_net, y_contact)
                rect("Metal1", x_net - STUB_WIDTH / 2, y_contact, x_net + STUB_WIDTH / 2, y_track)
                via("Metal1", "Metal2", x_net, y_track)
            elif kind == "metal1_pad":
                rect("Metal1", x_net - 0.15, y_start, x_net + 0.15, y_track)
                via("Metal1", "Metal2", x_net, y_track)
            elif kind == "metal5_plate":
                rect("Metal5", x_net - 1.0, y_start, x_net + 1.0, y_track)
                via("Metal2", "Metal5", x_net, y_track, 2, 2)
            elif kind == "topmetal1_plate":
                rect("TopMetal1", x_net - 1.0, y_start, x_net + 1.0, y_track)
                via("Metal2", "TopMetal1", x_net, y_track, 2, 2)

    # wells and implant
    # The PCells' own pSD and NWell leave gaps between units narrower than the
    # rules allow, so each is drawn over the whole run or row.
    if is_mos and well_net:
        activ_top = height - GATE_BAR[1]
        rect("NWell", row_x - NWELL_MARGIN, base - NWELL_MARGIN,
             row_end + NWELL_MARGIN, base + activ_top + NWELL_MARGIN)
        for run_left, run_right in runs:
            rect("pSD", run_left - PSD_MARGIN[0], base - PSD_MARGIN[1],
                 run_right + PSD_MARGIN[0], base + activ_top + PSD_MARGIN[1])

    top_track = max([y for (net, side), y in track_y.items() if side == "above"] + [base + height])
    row_y = top_track + TRACK_PITCH / 2 + ROW_GAP

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------
for net, y, x_end in tracks:
    rect("Metal2", trunk_x[net] - TRUNK_WIDTH / 2, y - TRACK_WIDTH / 2, x_end, y + TRACK_WIDTH / 2)
    via("Metal2", "Metal3", trunk_x[net], y, 2, 1)

for net in nets:
    heights = [y for name, y, _ in tracks if name == net]
    rect("Metal3", trunk_x[net] - TRUNK_WIDTH / 2, min(heights) - TRACK_WIDTH / 2,
         trunk_x[net] + TRUNK_WIDTH / 2, max(heights) + TRACK_WIDTH / 2)

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
for port in PORTS:
    y = min(y for name, y, _ in tracks if name == port)
    text = pya.Text(port, pya.Trans(pya.Point(um(trunk_x[port]), um(y))))
    top.shapes(layer_index["Metal2.label"]).insert(text)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.bbox()
print("csa_core: %.1f x %.1f um, %d rows, written to %s"
      % (box.width() * DBU, box.height() * DBU, len(ROWS), OUTPUT))
