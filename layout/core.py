import json
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plan  # noqa: E402

SCHEMATIC = Path(globals().get("schematic", "ip/core.spice"))
OUTPUT = Path(globals().get("output", "build/layout/core.gds"))

# LAYERS
ACTIV, PSD, POLY, CONT, MIM = (1, 0), (14, 0), (5, 0), (6, 0), (36, 0)
POLYRES, EXTBLOCK = (128, 0), (111, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)
LABEL = 25

# RULES
VIA_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42]
VIA_SPACE = [0.29, 0.29, 0.29, 0.29, 0.42]
VIA_INSET = [0.05, 0.05, 0.05, 0.05, 0.1]
TOP_INSET = 0.42   # TopMetal1 around TopVia1
TOP_WIDTH = 1.64   # TopMetal1 width and space
PAD = 0.15         # half a via pad or wire
GAP = 0.3          # between unrelated wires of one level

# SUPPLY
# The oscillator tail's most at any crossing of supply and temperature, 5.38 mA free running at
# fast_hot (make swing); locked it is 4.67 mA at most. Each pair device carries half of it.
OSCILLATOR_TAIL = 5.5e-3
INJECTION_TAIL = 6e-3
FINGERS = 48             # XMT's fingers
TIE_STRIP = 6.0    # injection tail's tie strip, under its sources
STRAP = 5.0        # VSS strap under the fine bank, where VSS leaves the core
RISER = 5.0        # VSS risers from the tie strip to the strap
TAIL_RISER = 3.2   # half width of the tail wires on the axis
DRAIN_BAR = 1.2    # injection tail's drain bar
TAIL_RISE = 3.0    # room under the oscillator tail resistor for its Via1 field

# FLOORPLAN
BUSES = {"F3": -1.05, "F2": -0.45, "F1": 0.45, "F0": 1.05}
PAIR_GAP = 2.0     # between the substrate rings of a pair
MIRROR = db.DCplxTrans(1, 180, True, 0, 0)


# SCHEMATIC
def microns(text):
    match = re.fullmatch(r"([-+.\deE]+)([munp]?)", text.strip().lower())
    return float(match[1]) * {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}.get(match[2], 1e6)


def read_schematic(path):
    circuits, current = {}, None
    for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = circuits.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            nets = [word for word in words[1:] if "=" not in word]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[words[0][1:]] = {"nets": nets[:-1], "model": nets[-1], "values": values}
    return circuits


def pcell(device):
    model, values = device["model"].lower(), device["values"]
    if model == "npn13g2":
        return "npn13G2", {"Nx": int(values.get("Nx", 1))}
    if model == "sg13_lv_nmos":
        return "nmos", {"w": values["w"], "l": values["l"], "ng": values.get("ng", "1")}
    if model == "rppd":
        return "rppd", {"w": values["w"], "l": values["l"]}
    if model == "cap_cmim":
        return "cmim", {"w": values["w"], "l": values["l"]}
    raise ValueError(f"no PCell for {device['model']}")


# DRAWING
def nm(value):
    return int(round(value * 200)) * 5


def grid(value):
    return nm(value) / 1000


def shift(x, y, rotation=0, flip=False):
    return db.DCplxTrans(1, rotation, flip, grid(x), grid(y))


class Placed:
    def __init__(self, layout, cell, trans):
        self.layout, self.cell, self.trans = layout, cell, trans

    def boxes(self, layer):
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu).transformed(self.trans) for polygon in region.each()]
        return sorted(found, key=lambda box: (round(box.center().x, 3), round(box.center().y, 3)))

    def extent(self, layer=None):
        if layer is None:
            return self.cell.dbbox().transformed(self.trans)
        found = self.boxes(layer)
        whole = found[0].dup()
        for box in found[1:]:
            whole += box
        return whole

    def ring(self):
        """Outer and inner edge of the substrate ring, the Activ polygon with a hole."""
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*ACTIV))).merged()
        ring = next(polygon for polygon in region.each() if polygon.holes())
        inner = db.Polygon(list(ring.each_point_hole(0))).bbox()
        return [box.to_dtype(self.layout.dbu).transformed(self.trans) for box in (ring.bbox(), inner)]

    def npn(self):
        """Collector, base and emitter: the upper and lower first-metal bars as drawn, and the second metal."""
        local = Placed(self.layout, self.cell, db.DCplxTrans())
        base, collector = sorted((box for box in local.boxes(METALS[M1]) if box.width() > 3 * box.height()),
                                 key=lambda box: box.center().y)
        return [box.transformed(self.trans) for box in (collector, base, local.extent(METALS[M2]))]


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.cells = {}

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.top.shapes(self.layout.layer(*layer)).insert(shape)

    def pair(self, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, -x1, y1, -x2, y2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(METALS[metal][0], LABEL)).insert(db.Text(text, nm(x), nm(y)))

    def array(self, layer, size, space, inset, x1, y1, x2, y2):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        pitch = size + space
        across = max(1, int((x2 - x1 - 2 * inset + space) / pitch + 1e-6))
        along = max(1, int((y2 - y1 - 2 * inset + space) / pitch + 1e-6))
        left, bottom = (x1 + x2 - across * pitch + space) / 2, (y1 + y2 - along * pitch + space) / 2
        for i in range(across):
            for j in range(along):
                x, y = grid(left + i * pitch), grid(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)
        return across * along

    def vias(self, level, x1, y1, x2, y2):
        return self.array(VIAS[level], VIA_SIZE[level], VIA_SPACE[level], VIA_INSET[level], x1, y1, x2, y2)

    def contacts(self, x1, y1, x2, y2):
        self.array(CONT, 0.16, 0.2, 0.07, x1, y1, x2, y2)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metal from level low to high over one box, with the vias between. Levels above the
        first grow to 0.4 um where the box is smaller, for their minimum area."""
        for level in range(low, min(high, M5) + 1):
            grow = 0 if level == low else 0.2
            x_grow, y_grow = max(0, grow - abs(x2 - x1) / 2), max(0, grow - abs(y2 - y1) / 2)
            self.box(METALS[level], x1 - x_grow, y1 - y_grow, x2 + x_grow, y2 + y_grow)
        return [self.vias(level, x1, y1, x2, y2) for level in range(low, high)]

    def pad_stack(self, low, high, x, y):
        self.stack(low, high, x - PAD, y - PAD, x + PAD, y + PAD)

    def tap(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box(METALS[M1], x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)

    def variant(self, name, values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.cells[key]

    def shape(self, name, values):
        return Placed(self.layout, self.variant(name, values), db.DCplxTrans())

    def place(self, name, values, trans):
        cell = self.variant(name, values)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return Placed(self.layout, cell, trans)

    def place_pair(self, name, values, trans):
        return self.place(name, values, trans), self.place(name, values, MIRROR * trans)


# FINE BANK
def fine_bank(canvas, core, unit, bottom, reach):
    """One column of units about x = 0 from bottom up, its tie strips at least reach wide each side."""
    cap_name, cap = pcell(unit["CA"])
    switch_name, switch = pcell(unit["SW"])
    stripes = [device["values"] for name, device in sorted(unit.items()) if re.fullmatch(r"RA\d+", name)]
    if not stripes or any(values != stripes[0] for values in stripes):
        raise ValueError("fine_unit needs its RA pull-down as stripes of one w and l")
    stripe = {"w": stripes[0]["w"], "l": stripes[0]["l"]}
    width, length = microns(stripe["w"]), microns(stripe["l"])
    mim = canvas.shape(cap_name, cap).extent(MIM)
    switch_active = canvas.shape(switch_name, switch).extent(ACTIV)

    # PULL-DOWN STRIPES
    # The schematic's stripes at a pitch of their width plus 0.4 um share SalBlock and EXTBlock.
    # An even count brings both ends of each resistor to the side facing the axis.
    pitch = width + 0.4
    span = max(switch_active.height() / 2 + 0.55, 0.85) + switch_active.height() / 2 + 0.7
    stripes = len(stripes)
    if stripes % 2 or stripes * pitch < max(mim.height() + 1.2, span) + GAP:
        raise ValueError(f"{stripes} pull-down stripes do not make a unit row")
    height = stripes * pitch
    head_offset = -canvas.shape("rppd", stripe).boxes(METALS[M1])[0].center().y

    # ACROSS THE AXIS
    stack_x = max(abs(x) for x in BUSES.values()) + PAD + GAP + PAD
    mim_x = stack_x + 0.3
    plate = (mim_x - 0.6, mim_x + mim.width() + 0.6)
    margin = max(0.02, (TOP_WIDTH - mim.width()) / 2)
    strip = (mim_x - margin, mim_x + mim.width() + margin)
    resistor_x = plate[1] + 0.6
    head_x = resistor_x - head_offset
    outer_x = resistor_x + length + head_offset
    half = grid(max(resistor_x + length + 0.9, reach))

    def tap_row(y):
        canvas.tap(-half, y, half, y + 0.5)
        for side in (-1, 1):
            canvas.stack(M1, M3, side * head_x - PAD, y, side * head_x + PAD, y + 0.5)

    def unit_row(y, gate, hand):
        """hand is -1 for a row mirrored left to right. Only the gate stub keeps its side,
        because the buses do not move."""
        middle = y + height / 2

        # resistors
        for index in range(stripes):
            low = y + 0.2 + index * pitch
            canvas.place_pair("rppd", stripe, shift(-resistor_x, low, 90))
            if index < stripes - 1:
                x = outer_x if index % 2 == 0 else head_x
                canvas.pair(METALS[M1], -x - PAD, low + 0.02, -x + PAD, low + pitch + width - 0.02)
        for layer in (PSD, EXTBLOCK):
            canvas.pair(layer, -(resistor_x - 0.61), y, -(resistor_x + length + 0.61), y + height)
        first, last = y + 0.2 + width / 2, y + 0.2 + (stripes - 1) * pitch + width / 2
        for side in (-1, 1):
            canvas.pad_stack(M1, M2, side * head_x, first)
            canvas.stack(M1, M3, side * head_x - PAD, last - 0.25, side * head_x + PAD, last + 0.25)

        # capacitors
        canvas.place_pair(cap_name, cap, shift(-(mim_x + mim.width()), middle - mim.height() / 2))

        # switch
        device = canvas.place(switch_name, switch, shift(-switch_active.center().x, middle - switch_active.center().y))
        active, legs, gates = device.extent(ACTIV), device.boxes(METALS[M1]), device.boxes(POLY)
        gate_y = max(active.top + 0.35, middle + 0.65)
        canvas.box(POLY, gates[0].left, active.top + 0.18, gates[-1].right, gate_y + 0.17)
        canvas.box(CONT, -0.08, gate_y - 0.08, 0.08, gate_y + 0.08)
        canvas.pad_stack(M1, M2, 0, gate_y)
        low_y = active.bottom - 0.5
        for leg in legs[0::2]:
            canvas.pad_stack(M1, M2, leg.center().x, middle)
        for leg in legs[1::2]:
            canvas.box(METALS[M1], leg.left, low_y, leg.right, active.bottom)
            canvas.pad_stack(M1, M2, leg.center().x, low_y)

        # side wires
        # The outer legs and the mid-height wire go to the -hand side, the inner legs to the other.
        outer_leg, inner_leg = legs[0::2][-1].center().x, legs[1].center().x
        canvas.box(METALS[M2], -hand * (head_x + PAD), middle - PAD, hand * (outer_leg + PAD), middle + PAD)
        canvas.box(METALS[M2], hand * (inner_leg - PAD), low_y - PAD, hand * (head_x + PAD), low_y + PAD)
        canvas.box(METALS[M2], -hand * head_x - PAD, first - PAD, -hand * head_x + PAD, middle + PAD)
        canvas.box(METALS[M2], hand * head_x - PAD, first - PAD, hand * head_x + PAD, low_y + PAD)
        if gate is None:
            # Every terminal of a dummy is tied to one net, so LVS drops it: the switch and the
            # resistors to VSS, both plates of each capacitor to its strip.
            canvas.box(METALS[M2], legs[0].left - 0.1, low_y - PAD, legs[-1].right + 0.1, gate_y + PAD)
            canvas.vias(M2, -hand * head_x - PAD, middle - PAD, -hand * head_x + PAD, middle + PAD)
            canvas.vias(M2, hand * head_x - PAD, low_y - PAD, hand * head_x + PAD, low_y + PAD)
            via_x = plate[1] + 0.41
            canvas.pair(METALS[M5], -(plate[1] - 0.1), middle - 0.31, -(via_x + 0.31), middle + 0.31)
            canvas.pair(VIAS[M5], -(via_x - 0.21), middle - 0.21, -(via_x + 0.21), middle + 0.21)
            canvas.pair(METALS[TM1], -(strip[1] - 0.5), middle - 0.82, -(via_x + 0.21 + TOP_INSET), middle + 0.82)
        else:
            bus = BUSES[gate]
            canvas.box(METALS[M2], min(0, bus) - PAD, gate_y - PAD, max(0, bus) + PAD, gate_y + PAD)
            canvas.vias(M2, bus - PAD, gate_y - PAD, bus + PAD, gate_y + PAD)
            # The low stack stays on its plate when a larger switch pushes the low wire below it.
            stack_y = max(low_y, middle - mim.height() / 2 - 0.35)
            canvas.box(METALS[M2], hand * stack_x - PAD, low_y - PAD, hand * stack_x + PAD, stack_y + PAD)
            canvas.pad_stack(M2, M5, -hand * stack_x, middle)
            canvas.pad_stack(M2, M5, hand * stack_x, stack_y)
        return y + height

    def fixed_row(y):
        name, values = pcell(core["CF2"])
        local = canvas.shape(name, values).extent(MIM)
        tap_row(y + 0.6)
        centre, low = (strip[0] + strip[1]) / 2, y + 2.3
        middle = low + local.height() / 2
        canvas.place(name, values, shift(-centre - local.width() / 2, low))
        canvas.box(METALS[TM1], -centre - local.width() / 2 - 0.2, low - 0.2,
                   -centre + local.width() / 2 + 0.2, low + local.height() + 0.2)
        canvas.box(METALS[M5], -centre + local.width() / 2, middle - 0.31, centre + 0.31, middle + 0.31)
        canvas.vias(M5, centre - 0.31, middle - 0.31, centre + 0.31, middle + 0.31)

        # The bottom plate puts some 0.6 fF to VSS on SECN alone. A dummy of the same size with
        # both plates on SECP, tied out to the left, balances it.
        low = low + local.height() + 2.2
        middle = low + local.height() / 2
        dummy = canvas.place(name, values, shift(-centre - local.width() / 2, low))
        canvas.box(METALS[TM1], -centre - local.width() / 2 - 0.2, low - 0.2,
                   -centre + local.width() / 2 + 0.2, low + local.height() + 0.2)
        edge = dummy.extent(METALS[M5]).left
        via_x = edge - 0.41
        canvas.box(METALS[M5], edge + 0.1, middle - 0.31, via_x - 0.31, middle + 0.31)
        canvas.box(VIAS[M5], via_x - 0.21, middle - 0.21, via_x + 0.21, middle + 0.21)
        canvas.box(METALS[TM1], -strip[1] + 0.5, middle - 0.82, via_x - 0.21 - TOP_INSET, middle + 0.82)
        return low + local.height() + 1.2

    # ROWS
    waiting = {bit: [name for name, device in core.items() if device["model"] == "fine_unit"
                     and device["nets"][2] == bit] for bit in BUSES}
    tie_height = 1.7
    tap_row(bottom)
    y = column = bottom + 1.1
    feed_y = column + plan.check(plan.FINE_ROWS, height, tie_height)
    hands = iter(plan.mirrored(plan.FINE_ROWS))
    for row in plan.FINE_ROWS:
        if row == "CF2":
            y = fixed_row(y)
        elif row == "tap":
            tap_row(y + 0.6)
            y += tie_height
        else:
            if row != "dummy":
                waiting[row].pop(0)
            y = unit_row(y, None if row == "dummy" else row, -1 if next(hands) else 1)
    if any(waiting.values()):
        raise ValueError(f"fine units without a row: {waiting}")
    tap_row(y + 0.6)
    top = y + 1.1

    # COLUMN WIRES
    # The secondary is fed at the units' common centroid, the middle of F0's row.
    for name, x in BUSES.items():
        canvas.box(METALS[M3], x - PAD, column, x + PAD, top + 1.0)
        canvas.label(M3, name, x, top + 0.8)
    canvas.pair(METALS[M3], -head_x - PAD, bottom, -head_x + PAD, top)
    canvas.pair(METALS[TM1], -strip[0], column, -strip[1], top)
    canvas.label(TM1, "SECP", -(strip[0] + strip[1]) / 2, feed_y)
    canvas.label(TM1, "SECN", (strip[0] + strip[1]) / 2, feed_y)
    return {"column": column, "top": top, "feed_y": feed_y, "row_height": height,
            "strip_width": strip[1] - strip[0], "strip_pitch": strip[0] + strip[1]}


# PAIRS, BIAS AND TAIL
def primary(canvas, core):
    """Everything on the primary side, from y = 0 up. Returns the top, the VSS risers' x, the
    tail's tie strip and the oscillator tail resistor's VSS head."""
    oscillator_cell, injection_cell = pcell(core["Q1"]), pcell(core["Q3"])
    oscillator_ring, injection_ring = canvas.shape(*oscillator_cell).extent(), canvas.shape(*injection_cell).extent()
    input_name, input_values = pcell(core["CI1"])
    input_mim = canvas.shape(input_name, input_values).extent(MIM)
    cross_name, cross_values = pcell(core["CC1"])
    cross_mim = canvas.shape(cross_name, cross_values).extent(MIM)
    tail_name, tail_values = pcell(core["MT"])
    tail_active = canvas.shape(tail_name, tail_values).extent(ACTIV)
    bias_name, bias_values = pcell(core["RI1"])
    bias_shape = canvas.shape(bias_name, bias_values)

    # ACROSS THE AXIS
    input_inner = 1.6
    input_plate = input_inner + input_mim.width() + 0.6
    injection_x = -PAIR_GAP / 2 - injection_ring.right
    base_reach = -(injection_x + canvas.shape(*injection_cell).npn()[1].left)
    base_x = max(input_plate + 0.52, base_reach + 0.3, tail_active.width() / 2 + 1.5)
    bias_x = grid(base_x + 1.0)
    vss_x = grid(bias_x + 1.2)

    # SUPPLY AND INPUT CAPACITORS
    canvas.box(METALS[M2], -bias_x - 0.25, 0, bias_x + 0.25, 0.4)
    canvas.label(M2, "VDD", 0, 0.2)
    input_low = 1.5
    input_top = input_low + input_mim.height() + 0.6
    left, right = canvas.place_pair(input_name, input_values, shift(-input_inner - input_mim.width(), input_low))
    canvas.label(TM1, "REF", left.extent(MIM).center().x, left.extent(MIM).center().y)
    plate = right.extent(METALS[TM1])
    land_y = plate.top - TOP_WIDTH / 2
    canvas.box(METALS[M5], -input_plate + 0.1, land_y - 0.31, -base_x - 0.31, land_y + 0.31)
    canvas.pad_stack(M4, M5, -base_x, land_y)
    canvas.box(METALS[TM1], plate.right - 1.0, land_y - 0.82, base_x + 0.21 + TOP_INSET, land_y + 0.82)
    canvas.box(METALS[M5], base_x - 0.31, land_y - 0.31, base_x + 0.31, land_y + 0.31)
    canvas.vias(M5, base_x - 0.31, land_y - 0.31, base_x + 0.31, land_y + 0.31)
    canvas.pad_stack(M4, M5, base_x, land_y)

    # INJECTION BASE RESISTORS
    heads = bias_shape.boxes(METALS[M1])
    for side in (-1, 1):
        origin_x, origin_y = grid(side * bias_x - bias_shape.extent(POLYRES).width() / 2), grid(0.5 - heads[0].bottom)
        canvas.place(bias_name, bias_values, shift(origin_x, origin_y))
        lower, upper = [head.moved(origin_x, origin_y) for head in heads]
        canvas.box(METALS[M1], lower.left, 0.05, lower.right, lower.top)
        canvas.vias(M1, lower.left, 0.05, lower.right, 0.35)
        bias_y = upper.center().y
        canvas.stack(M1, M4, lower.left - 0.02, bias_y - 0.25, lower.right + 0.02, bias_y + 0.25)
        canvas.box(METALS[M4], side * bias_x, bias_y - PAD, side * base_x, bias_y + PAD)

    # TAIL
    # The tie strip under the sources carries the whole tail to the VSS risers. Metal4 stops
    # short of the injection base wires that cross it at base_x.
    strip_y = input_top + 0.6
    strip_top = strip_y + TIE_STRIP
    riser_x, reach = grid(vss_x - PAD), grid(vss_x - PAD + RISER)
    inner = grid(base_x - PAD - 0.45)
    canvas.tap(-reach, strip_y, reach, strip_top)
    for level in (M1, M2, M3, M5):
        canvas.box(METALS[level], -reach, strip_y, reach, strip_top)
    strip_cuts = [canvas.vias(level, -reach, strip_y, reach, strip_top) for level in (M1, M2)]
    pieces = [(-inner, inner), (-reach, -riser_x), (riser_x, reach)]
    for level in (M3, M4):
        strip_cuts.append(0)
        for x1, x2 in pieces:
            canvas.box(METALS[M4], x1, strip_y, x2, strip_top)
            strip_cuts[-1] += canvas.vias(level, x1, strip_y, x2, strip_top)
    canvas.pad_stack(M1, M5, input_inner + 2.0, input_top - 0.3)
    canvas.box(METALS[M1], input_inner + 1.85, input_top - 0.3, input_inner + 2.15, strip_y + 0.1)
    device = canvas.place(tail_name, tail_values, shift(-tail_active.center().x, strip_top + 0.9 - tail_active.bottom))
    active, legs, gates = device.extent(ACTIV), device.boxes(METALS[M1]), device.boxes(POLY)
    tail_span = active.width()
    canvas.box(POLY, gates[0].left, active.bottom - 0.52, gates[-1].right, active.bottom - 0.18)
    gate_y = active.bottom - 0.35
    for leg in legs[0::2]:
        canvas.box(METALS[M1], leg.left, strip_top - 0.1, leg.right, active.bottom)
    for leg in legs[1::2]:
        canvas.box(CONT, leg.center().x - 0.08, gate_y - 0.08, leg.center().x + 0.08, gate_y + 0.08)
        canvas.pad_stack(M1, M3, leg.center().x, gate_y)
        canvas.box(METALS[M1], leg.left, active.top, leg.right, active.top + 0.7)
    drain = (legs[1].left, active.top + 0.6, legs[-2].right, active.top + 0.6 + DRAIN_BAR)
    drain_cuts = canvas.stack(M1, M3, *drain)

    # FINGER STRAPS
    # A finger carries 0.25 mA, more than its 0.16 um of Metal1 takes, so each gets Metal2 above
    # it: sources down to the tie strip, drains up to the drain bar. The gate wire therefore runs
    # on Metal3 over the tail and drops to Metal2 inside the VSS riser, which has no Metal2.
    for index, leg in enumerate(legs):
        x = leg.center().x
        canvas.box(METALS[M1], x - 0.105, active.bottom, x + 0.105, active.top)
        canvas.vias(M1, x - PAD, active.bottom + 0.1, x + PAD, active.top - 0.1)
        if index % 2 == 0:
            canvas.box(METALS[M2], x - PAD, strip_top - 0.1, x + PAD, active.top - 0.05)
        else:
            canvas.box(METALS[M2], x - PAD, active.bottom + 0.1, x + PAD, drain[1] + 0.1)
    turn_x = -(vss_x - PAD) + 0.6
    canvas.box(METALS[M3], turn_x - PAD, gate_y - PAD, legs[-2].center().x + PAD, gate_y + PAD)
    canvas.pad_stack(M2, M3, turn_x, gate_y)
    canvas.box(METALS[M2], -vss_x - 0.8, gate_y - PAD, turn_x + PAD, gate_y + PAD)
    canvas.label(M2, "VBINJ", -vss_x - 0.6, gate_y)

    # INJECTION PAIR
    injection_y = drain[3] + 0.5 - injection_ring.bottom
    injection = canvas.place_pair(*injection_cell, shift(injection_x, injection_y))
    injection_emitter = injection[0].npn()[2]
    for level in (M2, M3):
        canvas.box(METALS[level], -TAIL_RISER, drain[1], TAIL_RISER, injection_emitter.center().y)
    riser_cuts = [canvas.vias(M2, -TAIL_RISER, drain[3] + 0.2, TAIL_RISER, injection_emitter.center().y)]
    collector_towers(canvas, injection)
    for device in injection:
        base_line(canvas, device.npn()[1], M4)
    base = injection[0].npn()[1]
    canvas.pair(METALS[M4], -base_x - PAD, bias_y - PAD, -base_x + PAD, base.top)
    canvas.pair(METALS[M4], -base_x - PAD, base.bottom, base.left, base.top)
    emitter = injection[0].npn()[2]
    canvas.pair(METALS[M2], emitter.right, emitter.bottom, 0, emitter.top)

    # BAND
    # The oscillator pair is turned upside down, so its collectors face the injection pair's
    # across the band, where the cross-coupling capacitors sit under the tank node bars.
    injection_collector = injection[0].npn()[0]
    oscillator_collector = canvas.shape(*oscillator_cell).npn()[0]
    oscillator_y = max(injection_collector.top + 0.09 + GAP + cross_mim.height() + 1.2 + GAP + oscillator_collector.top + 0.09,
                       injection_y + injection_ring.top + oscillator_ring.top + 0.5)
    oscillator_y = grid(oscillator_y)
    band_y = grid((oscillator_y + injection_y) / 2)
    canvas.place_pair(cross_name, cross_values, shift(-1.2 - cross_mim.width(), band_y - cross_mim.height() / 2))
    canvas.pad_stack(M3, M5, -0.95, band_y)
    canvas.pad_stack(M4, M5, 0.95, band_y)

    # OSCILLATOR PAIR
    oscillator = canvas.place_pair(*oscillator_cell, shift(-PAIR_GAP / 2 - oscillator_ring.right, oscillator_y, 0, True))
    collector_towers(canvas, oscillator)
    bases = [device.npn()[1] for device in oscillator]
    base_line(canvas, bases[0], M4)
    base_line(canvas, bases[1], M3)
    base_y = bases[0].center().y

    # SUBSTRATE RINGS
    for device in injection + oscillator:
        ring_ties(canvas, device)

    # CROSS-COUPLING
    # The two base wires cross on the axis, B1 on Metal4 and B2 on Metal3.
    canvas.box(METALS[M3], -1.1, band_y - PAD, 0.5, band_y + PAD)
    canvas.box(METALS[M3], 0.2, band_y - PAD, 0.5, base_y + PAD)
    canvas.box(METALS[M3], 0.2, base_y - PAD, bases[1].left, base_y + PAD)
    canvas.box(METALS[M4], -0.5, band_y - PAD, 1.1, band_y + PAD)
    canvas.box(METALS[M4], -0.5, band_y - PAD, -0.2, base_y + PAD)
    canvas.box(METALS[M4], bases[0].right, base_y - PAD, -0.2, base_y + PAD)

    # TANK NODES
    low = injection_collector.center().y - 0.21 - TOP_INSET
    high = oscillator[0].npn()[0].center().y + 0.21 + TOP_INSET
    outer = max(-injection_collector.left, -oscillator[0].npn()[0].left, 1.4 + cross_mim.width()) + TOP_INSET
    canvas.pair(METALS[TM1], -outer, low, -TOP_WIDTH / 2, high)
    canvas.label(TM1, "PRIMP", -outer / 2, band_y)
    canvas.label(TM1, "PRIMN", outer / 2, band_y)

    # OSCILLATOR TAIL
    resistor_name, resistor_values = pcell(core["RT"])
    shape = canvas.shape(resistor_name, resistor_values)
    low = oscillator_y - oscillator_ring.bottom + 0.4 + TAIL_RISE - shape.extent().bottom
    resistor = canvas.place(resistor_name, resistor_values, shift(-shape.extent(POLYRES).center().x, low))
    lower, tail_head = resistor.boxes(METALS[M1])
    emitter = oscillator[0].npn()[2]
    canvas.pair(METALS[M2], emitter.right, emitter.bottom, 0, emitter.top)
    # The tail current leaves the emitters on a wide Metal2 wire and drops to the resistor's head
    # through a Via1 field under it, clear of the substrate ring.
    field = grid(max(ring.top for ring, _ in (device.ring() for device in oscillator)) + 0.4)
    canvas.box(METALS[M2], -TAIL_RISER, emitter.bottom, TAIL_RISER, field)
    field_cuts = canvas.stack(M1, M2, lower.left, field, lower.right, lower.top)

    # BASE FEED
    feed_name, feed_values = pcell(core["RB1"])
    shape = canvas.shape(feed_name, feed_values)
    feed_x = grid(max(-bases[0].center().x, resistor.extent().width() / 2 + 0.42 + shape.extent().width() / 2))
    canvas.box(METALS[M4], bases[0].left, base_y - PAD, -feed_x - PAD, base_y + PAD)
    canvas.box(METALS[M3], bases[1].right, base_y - PAD, feed_x + PAD, base_y + PAD)
    for side, level in ((-1, M4), (1, M3)):
        feed = canvas.place(feed_name, feed_values, shift(side * feed_x - shape.extent(POLYRES).center().x, low))
        lower, upper = feed.boxes(METALS[M1])
        canvas.stack(M1, level, lower.left - 0.02, lower.bottom - 0.1, lower.right + 0.02, lower.top + 0.1)
        canvas.box(METALS[level], side * feed_x - PAD, base_y - PAD, side * feed_x + PAD, lower.top + 0.1)
        canvas.stack(M1, M2, upper.left - 0.02, upper.bottom - 0.1, upper.right + 0.02, upper.top + 0.1)
    canvas.box(METALS[M2], -feed_x, upper.bottom - 0.1, feed_x, upper.top + 0.1)
    canvas.label(M2, "VBOSC", -feed_x / 2 - 2.0, upper.center().y)

    top = max(upper.top + 0.1, feed.extent().top, resistor.extent().top)
    return {"top": top, "vss_x": vss_x, "reach": reach, "strip_y": strip_y, "strip_top": strip_top,
            "strip_cuts": strip_cuts, "tail_head": tail_head, "tail_span": tail_span,
            "drain": drain, "drain_cuts": drain_cuts, "riser_cuts": riser_cuts,
            "injection_emitter": injection_emitter, "oscillator_emitter": emitter,
            "field": (lower.left, field, lower.right, lower.top), "field_cuts": field_cuts}


def ring_ties(canvas, device):
    outer, inner = device.ring()
    for box in ((outer.left, outer.bottom, outer.right, inner.bottom),
                (outer.left, inner.top, outer.right, outer.top),
                (outer.left, inner.bottom, inner.left, inner.top),
                (inner.right, inner.bottom, outer.right, inner.top)):
        canvas.box(METALS[M1], *box)
        canvas.contacts(*box)


def towers(bar):
    """Short via towers, one per 7.5 um of bar or so. Bars on every level over the whole collector
    added 7 fF to each tank node, most of it beside the emitter's second metal."""
    count = 2 + int(bar.width() / 7.5)
    step = (bar.width() - 1.2) / (count - 1)
    return [bar.left + 0.6 + index * step for index in range(count)]


def base_line(canvas, base, high):
    """Towers up to level high, which then runs along the bar. Second metal stays in pieces under
    1 um, because a longer run beside the emitter's second metal needs 0.24 um and has 0.235."""
    for x in towers(base):
        for level in range(M1, high):
            if level < high - 1:
                canvas.box(METALS[level + 1], x - 0.4, base.bottom, x + 0.4, base.top)
            canvas.vias(level, x - 0.4, base.bottom, x + 0.4, base.top)
    canvas.box(METALS[high], base.left, base.bottom, base.right, base.top)


def collector_towers(canvas, pair):
    for device in pair:
        collector = device.npn()[0]
        for x in towers(collector):
            for level in range(M1, M5):
                grow = 0.09 if level == M4 else 0
                canvas.box(METALS[level + 1], x - 0.5, collector.bottom - grow, x + 0.5, collector.top + grow)
                canvas.vias(level, x - 0.5, collector.bottom, x + 0.5, collector.top)
            canvas.vias(M5, x - 0.5, collector.bottom - 0.09, x + 0.5, collector.top + 0.09)


def resistances(supply, strap, label_y):
    """Each high-current path from its drawn widths, lengths and cuts, in ohms. Each half of the
    injection tail returns through its own riser, on Metal1 alone in parallel with the upper
    levels. Those it reaches from the sources' Metal2 straps through the Via2 cuts under its half
    of the tail, and leaves through the Via2 and Via1 cuts of its half of the strap. Metal4 is
    left out of the tie strip, where it has gaps."""
    upper = ["Metal2", "Metal3", "Metal4", "Metal5"]
    riser_x = supply["vss_x"] - PAD + RISER / 2
    head = supply["tail_head"]

    # injection tail to the VSS label
    half_span = supply["tail_span"] / 2
    strip = supply["strip_top"] - supply["strip_y"]
    rise = strap[0] - supply["strip_top"]
    height = strap[1] - strap[0]

    def along(layers):
        return plan.fed(layers, half_span, strip) + plan.wire(layers, riser_x - half_span, strip)
    low = (along(["Metal1"]) + plan.wire(["Metal1"], rise, RISER)
           + plan.wire(["Metal1"], riser_x, height))
    share = half_span / supply["reach"] / 2
    high = (plan.cuts(supply["strip_cuts"][1] * share)
            + along(["Metal2", "Metal3", "Metal5"]) + plan.wire(upper[1:], rise, RISER)
            + plan.wire(upper, riser_x, height)
            + sum(plan.cuts(count / 2) for count in strap[2][:2]))
    injection_return = plan.parallel(low, high) / 2

    # oscillator tail resistor's head to the VSS label
    oscillator_return = plan.wire(["Metal1"], label_y - head.top, head.width())

    # tail wires on the axis
    emitter = supply["oscillator_emitter"]
    field = supply["field"]
    oscillator_riser = (plan.wire(["Metal2"], field[1] - emitter.center().y, 2 * TAIL_RISER)
                        + plan.cuts(supply["field_cuts"][0]))
    drain = supply["drain"]
    emitter = supply["injection_emitter"]
    injection_riser = (plan.fed(["Metal1", "Metal2", "Metal3"], (drain[2] - drain[0]) / 2, drain[3] - drain[1]) / 2
                       + plan.wire(["Metal2", "Metal3"], emitter.center().y - drain[3], 2 * TAIL_RISER))
    return {"injection_return": injection_return, "oscillator_return": oscillator_return,
            "injection_riser": injection_riser, "oscillator_riser": oscillator_riser}


def current_limits(supply, strap_cuts):
    """Raise where a high-current wire or cut array takes less than its current under the kit's
    limits. Each half of the injection tail takes its own riser."""
    head = supply["tail_head"]
    drain = supply["drain"]
    upper = ["Metal2", "Metal3", "Metal4", "Metal5"]
    checks = [
        ("VSS strap", plan.wire_current(["Metal1"] + upper, STRAP), INJECTION_TAIL / 2),
        ("VSS riser", plan.wire_current(["Metal1"] + upper[1:], RISER), INJECTION_TAIL / 2),
        ("tie strip", plan.wire_current(["Metal1", "Metal2", "Metal3", "Metal5"], TIE_STRIP), INJECTION_TAIL / 2),
        ("strap cuts", min(strap_cuts) / 2 * plan.CUT_LIMIT, INJECTION_TAIL / 2),
        ("oscillator tail head", plan.wire_current(["Metal1"], head.width()), OSCILLATOR_TAIL),
        ("oscillator tail riser", plan.wire_current(["Metal2"], 2 * TAIL_RISER), OSCILLATOR_TAIL),
        ("oscillator Via1 field", supply["field_cuts"][0] * plan.CUT_LIMIT, OSCILLATOR_TAIL),
        ("oscillator emitter", plan.wire_current(["Metal2"], supply["oscillator_emitter"].height()),
         OSCILLATOR_TAIL / 2),
        ("injection tail riser", plan.wire_current(["Metal2", "Metal3"], 2 * TAIL_RISER), INJECTION_TAIL),
        ("injection riser cuts", supply["riser_cuts"][0] * plan.CUT_LIMIT, INJECTION_TAIL / 2),
        ("drain bar", plan.wire_current(["Metal1", "Metal2", "Metal3"], drain[3] - drain[1]), INJECTION_TAIL / 2),
        ("tail finger", plan.wire_current(["Metal1"], 0.21) + plan.wire_current(["Metal2"], 2 * PAD),
         INJECTION_TAIL / FINGERS * 2),
    ]
    for name, limit, current in checks:
        if limit < current:
            raise ValueError(f"{name} takes {limit * 1e3:.2f} mA under the kit's limits and carries {current * 1e3:.2f} mA")


def main():
    circuits = read_schematic(SCHEMATIC)
    canvas = Canvas()
    supply = primary(canvas, circuits["core"])

    # SUPPLY
    # VSS leaves the core on the strap's Metal1 above the oscillator tail resistor, whose head
    # reaches it on Metal1 alone. The injection tail arrives on every level through the risers.
    strap_bottom = grid(supply["top"] + 0.6)
    strap_top = strap_bottom + STRAP
    reach = supply["reach"]
    # The bank's lowest tie row lies on the strap's upper edge, so the strap's own contacts and
    # vias stop short of it.
    canvas.tap(-reach, strap_bottom, reach, strap_top - 0.8)
    canvas.box(ACTIV, -reach, strap_top - 0.8, reach, strap_top)
    canvas.box(PSD, -reach - 0.03, strap_top - 0.8, reach + 0.03, strap_top + 0.03)
    for level in range(M1, M5 + 1):
        canvas.box(METALS[level], -reach, strap_bottom, reach, strap_top)
    strap_cuts = [canvas.vias(level, -reach, strap_bottom, reach, strap_top - 0.8) for level in range(M1, M5)]
    head = supply["tail_head"]
    canvas.box(METALS[M1], head.left, head.bottom, head.right, strap_bottom + 0.1)
    label_y = (strap_bottom + strap_top) / 2
    canvas.label(M1, "VSS", 0, label_y)
    for side in (-1, 1):
        x1, x2 = side * (supply["vss_x"] - PAD), side * reach
        for level in (M1, M3, M4, M5):
            canvas.box(METALS[level], x1, supply["strip_y"], x2, strap_top)

    bank = fine_bank(canvas, circuits["core"], circuits["fine_unit"], strap_top - 0.5, reach)

    # PATH RESISTANCE
    current_limits(supply, strap_cuts)
    figures = resistances(supply, (strap_bottom, strap_top, strap_cuts), label_y)
    for name, ohms in figures.items():
        print(f"{name:18s} {ohms * 1e3:7.1f} mohm")
    figures.update({name: bank[name] for name in ("column", "top", "feed_y", "strip_width", "strip_pitch")})
    figures["cuts"] = {"tie_strip": supply["strip_cuts"], "strap": strap_cuts, "drain_bar": supply["drain_cuts"],
                       "injection_riser": supply["riser_cuts"], "oscillator_field": supply["field_cuts"]}
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(OUTPUT))
    OUTPUT.with_suffix(".json").write_text(json.dumps(figures, indent=1) + "\n")


main()
