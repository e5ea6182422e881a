import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal2": (134, 25)}

# via size, space, metal margin
VIAS = {
    "Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05),
    "Via3": (0.19, 0.29, 0.05), "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42),
    "TopVia2": (0.9, 1.06, 0.5),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# bank bands, bit 0 at the bottom, heights from each band's base
BAND_BASE = [0.0, 11.0, 22.0, 33.0, 44.0]
BANK_TOP = 61.0
TAP = (0.0, 1.0)
POLY_BAR = (1.4, 1.76)
GATE_LINE = (1.43, 1.73)
LOW_BUS = (2.0, 2.3)
SWITCH = 2.6
HIGH_BUS = (3.9, 4.2)
PLATE_BAR = (3.85, 4.25)
CAP_ROW = 5.6
UNIT = 4.0
UNIT_PITCH = 5.6
UNITS_IN_ROW = 8

# columns of the tankp half
COLUMN_0 = -47.5
GROUND_SWITCH = -49.5
RING = (-51.5, -50.5)
RAIL = (-60.0, -50.0)
RAIL_STACK = (-59.5, -57.5)
BIAS_END = -62.5
HALF_BAR_END = -37.5
AXIS_BAR_START = -38.0

# varactor slices under their couplers
HIGH_COUPLER = (-93.6, 64.0)
LOW_COUPLER = (-119.1, 64.0)
HIGH_SIDE = 30.8
LOW_SIDE = 23.3
HIGH_SLICE = (-93.2, 66.2)
LOW_SLICE = (-106.0, 66.2)
VCTRL_EDGE = (-124.6, -124.0)
BACKBONE = (-123.0, 61.0, 123.0, 62.0)
COUPLER_TOOTH = (-119.3, 65.0, RAIL[0], 85.0)
RAIL_SPAN = (2.0, 85.0)

# fixed capacitor on the axis
CF_ORIGIN = (-8.7, 64.0)
CF_TOOTH = (RAIL[0], 65.0, 7.5, 80.4)
CF_FOOT = (8.5, 69.4, 14.1, 76.6)
CF_PATCH = (10.0, 69.9, 13.6, 76.1)
CF_TANKN_TOOTH = (9.8, 69.5, 60.0, 76.5)

# pins on the bottom edge
BOTTOM = -4.0
VCTRL_BUS = (-3.0, -2.4)
VCTRL_PIN = (6.0, 6.6)
BIT_LINE_X = [-4.0, -2.0, 0.0, 2.0, 4.0]
BIT_LINE_WIDTH = 0.4

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(pya.DText(text, snap(x), snap(y)))


def via_array(cell, via, x1, y1, x2, y2):
    """As many vias as fit in the box, inside the metal margin."""
    size, space, margin = VIAS[via]
    placed = 0
    for low, high, axis in ((x1, x2, 0), (y1, y2, 1)):
        room = high - low - 2 * margin
        count = max(int((room + space) // (size + space) + 1e-9), 0)
        if axis == 0:
            columns, left = count, low + margin + (room - (count * size + (count - 1) * space)) / 2
        else:
            rows, bottom = count, low + margin + (room - (count * size + (count - 1) * space)) / 2
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {via} in ({x1}, {y1}, {x2}, {y2})")
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            rect(cell, via, x, y, x + size, y + size)
            placed += 1
    return placed


def stack(cell, low, high, x1, y1, x2, y2):
    """Metal on every level from low to high over the box, vias between."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        via_array(cell, BETWEEN[level], x1, y1, x2, y2)


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def place(self, parent, pcell, x, y, rotation=0):
        trans = pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        parent.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return trans

    def shapes(self, pcell, layer, trans):
        """The pcell's shapes on one layer, merged, in the parent's coordinates."""
        index = self.layout.layer(*LAYERS[layer])
        region = pya.Region(pcell.begin_shapes_rec(index)).merged()
        return sorted((box.to_dtype(self.layout.dbu).transformed(trans) for box in
                       (polygon.bbox() for polygon in region.each())), key=lambda box: (box.left, box.bottom))


def mos(kit, parent, model, width, length, fingers, x, y, centred=False):
    """An NMOS pcell; returns its diffusion strips and gate fingers, left to right."""
    pcell = kit.cell(model, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))
    if centred:
        active = kit.shapes(pcell, "Activ", pya.DCplxTrans())[0]
        x -= active.width() / 2
    trans = kit.place(parent, pcell, x, y)
    strips = [box for box in kit.shapes(pcell, "Metal1", trans)]
    gates = [box for box in kit.shapes(pcell, "GatPoly", trans)]
    if len(strips) != fingers + 1 or len(gates) != fingers:
        raise RuntimeError(f"{model} ng={fingers}: {len(strips)} strips and {len(gates)} gates")
    return strips, gates


def strips_to_bus(cell, strips, top, bus):
    """Metal1 bus above (top) or below the strips; returns its ends."""
    low, high = bus
    for strip in strips:
        if top:
            rect(cell, "Metal1", strip.left, strip.top, strip.right, high)
        else:
            rect(cell, "Metal1", strip.left, low, strip.right, strip.bottom)
    # past the end strips, so that a via fits over a single strip
    ends = (strips[0].left - 0.1, strips[-1].right + 0.1)
    rect(cell, "Metal1", ends[0], low, ends[1], high)
    return ends


def gate_bar(cell, gates, bar, line):
    """Fingers run down to a contacted poly bar under a Metal1 gate line."""
    low, high = bar
    for gate in gates:
        rect(cell, "GatPoly", gate.left, low, gate.right, gate.bottom)
    left = min(gates[0].left, gates[0].center().x - 0.25)
    right = max(gates[-1].right, gates[-1].center().x + 0.25)
    rect(cell, "GatPoly", left, low, right, high)
    size = VIAS["Cont"][0]
    middle = (low + high) / 2
    for gate in gates:
        x = gate.center().x
        rect(cell, "Cont", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)
    rect(cell, "Metal1", left, line[0], right, line[1])
    return left, right


def bias_resistor(kit, cell, width, length, segments, x, y):
    """rppd running left from x, segments stacked up from y; returns the Metal1 at its near and far ends."""
    params = dict(w=f"{width:g}u", l=f"{length:g}u", b="0")
    if segments > 1:
        params.update(NumberOfSegments=segments, SegmentConnection="Serial", SegmentSpacing="2u")
    pcell = kit.cell("rppd", **params)
    trans = kit.place(cell, pcell, x, y, rotation=90)
    near = [box for box in kit.shapes(pcell, "Metal1", trans) if box.left > x]
    far = [box for box in kit.shapes(pcell, "Metal1", trans) if box.right < x - length]
    return near, far


def ptap(kit, cell, x1, y1, x2, y2):
    pcell = kit.cell("ptap1", w=f"{x2 - x1:g}u", l=f"{y2 - y1:g}u")
    kit.place(cell, pcell, x1, y1)
    # the pcell's Metal1 stops short of its ends and leaves a notch (M1.b) where strips butt
    if x2 - x1 > y2 - y1:
        rect(cell, "Metal1", x1 - 0.2, y1 + 0.08, x2 + 0.2, y2 - 0.08)
    else:
        rect(cell, "Metal1", x1 + 0.08, y1 - 0.2, x2 - 0.08, y2 + 0.2)


def cmim(kit, cell, side, x, y):
    pcell = kit.cell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    kit.place(cell, pcell, x, y)


def bank_bit(kit, half, bit):
    """Grounding switch, bias resistor and capacitor rows of one bit, tankp half."""
    base = BAND_BASE[bit]
    units = 2 ** bit
    rows = max(units // UNITS_IN_ROW, 1)
    columns = min(units, UNITS_IN_ROW)

    # ring side
    top = BAND_BASE[bit + 1] if bit + 1 < len(BAND_BASE) else BANK_TOP
    ptap(kit, half, RING[0], base + TAP[1], RING[1], top)

    # grounding switch
    strips, gates = mos(kit, half, "nmos", units, 0.13, units, GROUND_SWITCH, base + SWITCH)
    drain_bus = strips_to_bus(half, strips[1::2], True, (base + HIGH_BUS[0], base + HIGH_BUS[1]))
    sources = strips[0::2]
    strips_to_bus(half, sources, False, (base + LOW_BUS[0], base + LOW_BUS[1]))
    rect(half, "Metal1", RING[0] + 0.1, base + LOW_BUS[0], sources[0].right, base + LOW_BUS[1])
    left, right = gate_bar(half, gates, (base + POLY_BAR[0], base + POLY_BAR[1]), (base + GATE_LINE[0], base + GATE_LINE[1]))
    via_array(half, "Via1", left, base + GATE_LINE[0], right, base + GATE_LINE[1])

    # plate bar to the axis
    bar = (base + PLATE_BAR[0], base + PLATE_BAR[1])
    rect(half, "Metal2", BIAS_END + 0.13, bar[0], HALF_BAR_END, bar[1])
    via_array(half, "Via1", drain_bus[0], base + HIGH_BUS[0], drain_bus[1], base + HIGH_BUS[1])

    # bias resistor, four 50 um segments
    ends, _ = bias_resistor(kit, half, 0.5, 50.0, 4, BIAS_END, base + PLATE_BAR[0] - 0.05)
    ends = [box for box in ends if box.height() < 1.0]
    plate_end = min(ends, key=lambda box: box.bottom)
    tank_end = max(ends, key=lambda box: box.bottom)
    rect(half, "Metal1", plate_end.left, plate_end.bottom - 0.07, plate_end.left + 0.62, plate_end.top + 0.07)
    via_array(half, "Via1", plate_end.left, bar[0], plate_end.left + 0.62, bar[1])
    middle = tank_end.center().y
    rect(half, "Metal1", tank_end.left, middle - 0.3, RAIL_STACK[0], middle + 0.3)
    stack(half, "Metal1", "Metal5", RAIL_STACK[0], middle - 0.55, RAIL_STACK[1], middle + 0.55)
    rect(half, "Metal5", RAIL_STACK[0], middle - 1.0, RAIL_STACK[1], middle + 1.0)
    rect(half, "TopMetal1", RAIL_STACK[0], middle - 1.0, RAIL_STACK[1], middle + 1.0)
    via_array(half, "TopVia1", RAIL_STACK[0], middle - 1.0, RAIL_STACK[1], middle + 1.0)
    via_array(half, "TopVia2", RAIL_STACK[0], middle - 1.0, RAIL_STACK[1], middle + 1.0)

    # capacitor rows and the rail's tooth
    row_base = base + CAP_ROW
    for row in range(rows):
        for column in range(columns):
            x = COLUMN_0 + column * UNIT_PITCH
            y = row_base + row * UNIT_PITCH
            cmim(kit, half, UNIT, x, y)
            centre = (x + UNIT / 2, y + UNIT / 2)
            rect(half, "TopVia2", centre[0] - 0.45, centre[1] - 0.45, centre[0] + 0.45, centre[1] + 0.45)
    plate_right = COLUMN_0 + (columns - 1) * UNIT_PITCH + UNIT + 0.6
    plate_top = row_base + (rows - 1) * UNIT_PITCH + UNIT + 0.6
    rect(half, "Metal5", COLUMN_0 - 0.6, row_base - 0.6, plate_right, plate_top)
    rect(half, "TopMetal2", RAIL[1], row_base + 0.1, plate_right - 1.6, plate_top - 0.7)

    # plate bar up to Metal5
    column_0 = (COLUMN_0 + 0.1, COLUMN_0 + UNIT - 0.1)
    rect(half, "Metal2", column_0[0], bar[0], column_0[1], row_base - 0.05)
    stack(half, "Metal2", "Metal5", column_0[0], row_base - 0.55, column_0[1], row_base - 0.05)


def varactor_slice(kit, half, model, width, length, fingers, x, y, thick):
    """Varactor, bias resistor and ptap ring; the ring's bottom is the backbone."""
    strips, gates = mos(kit, half, model, width, length, fingers, x, y)
    finger = width / fingers
    top = y + finger
    bus = (top + 0.3, top + 0.6)
    strips_to_bus(half, strips, True, bus)
    bar = (y - 1.2, y - 0.84)
    _, right = gate_bar(half, gates, bar, (y - 1.17, y - 0.87))
    end = strips[-1].right + 0.07

    # gate node up to the coupler
    node = (end + 0.3, end + 1.0)
    rect(half, "Metal1", right, y - 1.17, node[1], y - 0.87)
    stack(half, "Metal1", "Metal5", node[0], y - 1.37, node[1], y - 0.67)

    # bias resistor from vctrl
    resistor_x = end + 0.35
    resistor_y = y - 3.2
    (near,), (far,) = bias_resistor(kit, half, 1.0, 9.0, 1, resistor_x, resistor_y)
    rect(half, "Metal1", node[0], resistor_y, node[1], y - 0.67)
    via_array(half, "Via1", far.left, resistor_y + 0.15, far.right, resistor_y + 0.85)
    vctrl_line = (resistor_y + 0.15, resistor_y + 0.85)

    if thick:
        rect(half, "ThickGateOx", x - 0.27, bar[0] - 0.4, strips[-1].right + 0.34, top + 0.52)

    # ring
    inner_left = min(x - 0.27, far.left - 0.2) - 0.7
    inner_right = max(node[1], near.right + 0.61) + 0.7
    inner_top = bus[1] + 0.8
    ptap(kit, half, inner_left - 1.0, BACKBONE[3], inner_left, inner_top + 1.0)
    ptap(kit, half, inner_right, BACKBONE[3], inner_right + 1.0, inner_top + 1.0)
    ptap(kit, half, inner_left, inner_top, inner_right, inner_top + 1.0)
    rect(half, "Metal1", strips[0].left, bus[0], strips[-1].right, inner_top + 0.5)
    return vctrl_line, far


def tank_half(kit, layout):
    half = layout.create_cell("naplo_tank_half")

    for bit in range(len(BAND_BASE)):
        bank_bit(kit, half, bit)

    # rail
    rect(half, "TopMetal2", RAIL[0], RAIL_SPAN[0], RAIL[1], RAIL_SPAN[1])

    # coupling capacitors
    cmim(kit, half, HIGH_SIDE, *HIGH_COUPLER)
    cmim(kit, half, LOW_SIDE, *LOW_COUPLER)
    rect(half, "TopMetal2", *COUPLER_TOOTH)
    for (x, y), side in ((HIGH_COUPLER, HIGH_SIDE), (LOW_COUPLER, LOW_SIDE)):
        via_array(half, "TopVia2", x + 0.3, COUPLER_TOOTH[1], x + side - 0.3, min(COUPLER_TOOTH[3], y + side - 0.3))

    _, high_end = varactor_slice(kit, half, "nmosHV", 52.0, 0.75, 26, *HIGH_SLICE, True)
    low_line, _ = varactor_slice(kit, half, "nmos", 14.0, 0.5, 7, *LOW_SLICE, False)

    # vctrl up the outer edge
    rect(half, "Metal2", VCTRL_EDGE[0], VCTRL_BUS[0], VCTRL_EDGE[1], low_line[1])
    rect(half, "Metal2", VCTRL_EDGE[0], low_line[0], high_end.right + 0.05, low_line[1])
    return half


# the tankp half is drawn at x < 0 and mirrored onto tankn, and the bank's series
# switches, Cf and the pins sit on the axis in the top cell (units are um)
def main(output):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = Kit(layout)
    top = layout.create_cell("naplo_tank")
    half = tank_half(kit, layout)
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.R0, 0, 0)))
    top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))

    # band strips and backbone
    for base in BAND_BASE:
        ptap(kit, top, RING[0], base + TAP[0], -RING[0], base + TAP[1])
    ptap(kit, top, *BACKBONE)

    # series switches
    for bit, base in enumerate(BAND_BASE):
        units = 9 * 2 ** bit
        strips, gates = mos(kit, top, "nmos", units, 0.13, units, 0.0, base + SWITCH, centred=True)
        length = strips[-1].right - strips[0].left + 0.14

        high, low = strips[0::2], strips[1::2]
        high_bus = strips_to_bus(top, high, True, (base + HIGH_BUS[0], base + HIGH_BUS[1]))
        strips_to_bus(top, low, False, (base + LOW_BUS[0], base + LOW_BUS[1]))
        gate_bar(top, gates, (base + POLY_BAR[0], base + POLY_BAR[1]), (base + GATE_LINE[0], base + GATE_LINE[1]))

        bar = (base + PLATE_BAR[0], base + PLATE_BAR[1])
        rect(top, "Metal2", AXIS_BAR_START, bar[0], high_bus[1], bar[1])
        via_array(top, "Via1", high_bus[0], base + HIGH_BUS[0], high_bus[1], base + HIGH_BUS[1])

        # s<bit>n climbs past the end of s<bit>p's bar to the tankn half's plate bar
        jog = (snap(length / 2) + 0.5, snap(length / 2) + 0.9)
        rect(top, "Metal1", low[-1].right, base + LOW_BUS[0], jog[1], base + LOW_BUS[1])
        rect(top, "Metal2", jog[0], base + LOW_BUS[0], jog[1], bar[1])
        via_array(top, "Via1", jog[0], base + LOW_BUS[0], jog[1], base + LOW_BUS[1])
        rect(top, "Metal2", jog[0], bar[0], -AXIS_BAR_START, bar[1])

        # gate line and bit line
        gate_line = (base + GATE_LINE[0], base + GATE_LINE[1])
        rect(top, "Metal2", GROUND_SWITCH, gate_line[0], -GROUND_SWITCH, gate_line[1])
        via_array(top, "Via1", gates[0].left, gate_line[0], gates[-1].right, gate_line[1])
        x = BIT_LINE_X[bit]
        rect(top, "Metal3", x - BIT_LINE_WIDTH / 2, BOTTOM, x + BIT_LINE_WIDTH / 2, gate_line[1] + 0.05)
        via_array(top, "Via2", x - BIT_LINE_WIDTH / 2, gate_line[0], x + BIT_LINE_WIDTH / 2, gate_line[1])
        label(top, "Metal3", f"b{bit}", x, BOTTOM + 0.3)

    # fixed capacitor
    cmim(kit, top, 17.4, *CF_ORIGIN)
    rect(top, "TopMetal2", *CF_TOOTH)
    via_array(top, "TopVia2", CF_ORIGIN[0] + 0.6, CF_TOOTH[1], CF_TOOTH[2], CF_TOOTH[3])
    rect(top, "Metal5", *CF_FOOT)
    rect(top, "TopMetal1", *CF_PATCH)
    via_array(top, "TopVia1", *CF_PATCH)
    via_array(top, "TopVia2", *CF_PATCH)
    rect(top, "TopMetal2", *CF_TANKN_TOOTH)

    # vctrl along the bottom edge
    rect(top, "Metal2", VCTRL_EDGE[0], VCTRL_BUS[0], -VCTRL_EDGE[0], VCTRL_BUS[1])
    rect(top, "Metal2", VCTRL_PIN[0], BOTTOM, VCTRL_PIN[1], VCTRL_BUS[1])
    label(top, "Metal2", "vctrl", sum(VCTRL_PIN) / 2, BOTTOM + 0.3)

    label(top, "TopMetal2", "tankp", sum(RAIL) / 2, 30.0)
    label(top, "TopMetal2", "tankn", -sum(RAIL) / 2, 30.0)
    label(top, "Metal1", "vss", 0.0, (BACKBONE[1] + BACKBONE[3]) / 2)

    layout.write(output)


main(output)
