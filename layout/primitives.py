# Layout primitives for IHP SG13G2

from dataclasses import dataclass, field

import klayout.db as db

# Coordinates are integers in nm on a 1 nm database unit
DBU = 0.001
GRID = 5

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# Rules used below, in nm
CONT_SIZE = 160
CONT_SPACE = 180
CONT_PITCH = CONT_SIZE + CONT_SPACE
ACTIV_OVER_CONT = 70
POLY_OVER_CONT = 70
CONT_TO_GATE = 110
CONT_TO_GATE_DOGBONE = 140
STEP_TO_GATE = 150
ENDCAP = 180
VIA_SIZE = 190
VIA_SPACE = 220
VIA_ENDCAP = 50
M2_WIDTH = 200
M3_WIDTH = 200
STRIP = 210
M1_AREA = 95000
M1_SPACE = 180
BAR = 260
DOGBONE = 300
SOURCE_BAR_GAP = 260
GATE_BAR_GAP = 200
PSD_OVER_ACTIV = 180
PSD_OVER_GATE = 300
NWELL_OVER_PACTIV = 310
NWELL_OVER_NTAP = 240
PSD_OVER_PTAP = 30
COLUMN_PITCH = 510

# Reach of the gate bar above the active top and of the source bar below the active
GATE_BAR_REACH = GATE_BAR_GAP + CONT_SIZE + 2 * POLY_OVER_CONT - 20
SOURCE_BAR_REACH = SOURCE_BAR_GAP + BAR

# A two-row MOS reaches from its lower source bar to its upper one; it fits a row if its upper
# source bar stays under the gate bar of the row's tallest device, so if 2 * active + FOLD_HEIGHT <= row
FOLD_HEIGHT = 2 * (GATE_BAR_GAP + CONT_SIZE // 2 + POLY_OVER_CONT) + SOURCE_BAR_REACH - GATE_BAR_REACH


class LayoutError(Exception):
    """A device that cannot be drawn with the rules above."""


def nm(value_um):
    """Micrometres to nm, refusing values off the 5 nm grid."""
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-3 or value % GRID:
        raise LayoutError(f"{value_um} um is off the {GRID} nm grid")
    return value


def snap(value):
    return GRID * round(value / GRID)


def snap_down(value):
    return GRID * (value // GRID)


@dataclass
class Sheet:
    """A cell being drawn, with the pins and x positions that its user needs."""

    layout: db.Layout
    cell: db.Cell
    pins: dict = field(default_factory=dict)
    marks: dict = field(default_factory=dict)

    @classmethod
    def new(cls, layout, name):
        return cls(layout, layout.create_cell(name))

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty box on {layer}: {left} {bottom} {right} {top}")
        self.shapes(layer).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.shapes(TEXT.get(layer, layer)).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, name, layer, box):
        self.pins.setdefault(name, []).append((layer, box))

    def place(self, other, x=0, y=0, mirror=False, rotation=0):
        """Place another sheet as an instance; returns its pins and marks in this sheet's coordinates."""
        trans = db.Trans(rotation, mirror, x, y)
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))
        pins = {name: [(layer, box.transformed(trans)) for layer, box in boxes] for name, boxes in other.pins.items()}
        marks = {name: _moved(value, trans) for name, value in other.marks.items()}
        return Placed(other, trans, pins, marks)


@dataclass
class Placed:
    sheet: Sheet
    trans: db.Trans
    pins: dict
    marks: dict

    def box(self, name, layer=None):
        for found_layer, box in self.pins[name]:
            if layer is None or found_layer == layer:
                return box
        raise LayoutError(f"{self.sheet.cell.name} has no pin {name} on {layer}")


def _moved(value, trans):
    if isinstance(value, (list, tuple)):
        return [_moved(item, trans) for item in value]
    if isinstance(value, db.Box):
        return value.transformed(trans)
    if isinstance(value, db.Point):
        return trans * value
    return value


# Cuts

def contact_row(sheet, left, right, bottom):
    """Contacts in a row between left and right, bottom edge at bottom; returns the span covered."""
    count = max(1, (right - left - CONT_SIZE) // CONT_PITCH + 1)
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = snap_down(left + (right - left - span) // 2)
    for index in range(count):
        x = start + index * CONT_PITCH
        sheet.box(CONT, x, bottom, x + CONT_SIZE, bottom + CONT_SIZE)
    return start, start + span


def contact_column(sheet, x_left, bottom, top):
    """Contacts in a column between bottom and top, left edge at x_left; returns the span covered."""
    count = max(1, (top - bottom - CONT_SIZE) // CONT_PITCH + 1)
    span = count * CONT_SIZE + (count - 1) * CONT_SPACE
    start = snap_down(bottom + (top - bottom - span) // 2)
    for index in range(count):
        y = start + index * CONT_PITCH
        sheet.box(CONT, x_left, y, x_left + CONT_SIZE, y + CONT_SIZE)
    return start, start + span


VIAS = {1: VIA1, 2: VIA2, 3: VIA3}


def via(sheet, level, x, y):
    """A cut from Metal(level) to the metal above, centred at x, y; the metals around it are the caller's."""
    half = VIA_SIZE // 2
    sheet.box(VIAS[level], x - half, y - half, x + half, y + half)


def via_array(sheet, level, box):
    """Vias of one level spread over a box that both metals already cover with margin."""
    cut = VIAS[level]
    pitch = VIA_SIZE + VIA_SPACE + 10
    margin = VIA_ENDCAP + 10
    columns = max(1, (box.width() - 2 * margin - VIA_SIZE) // pitch + 1)
    rows = max(1, (box.height() - 2 * margin - VIA_SIZE) // pitch + 1)
    x0 = snap_down(box.left + (box.width() - (columns - 1) * pitch - VIA_SIZE) // 2)
    y0 = snap_down(box.bottom + (box.height() - (rows - 1) * pitch - VIA_SIZE) // 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            sheet.box(cut, x, y, x + VIA_SIZE, y + VIA_SIZE)


def net_metal(sheet, layer, point):
    """Metal1 to Metal3 of the net that holds point on layer, traced through the sheet and its instances."""
    layout, metals = sheet.layout, [METAL1, METAL2, METAL3]
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, sheet.cell, []))
    regions = {metal: tracer.make_layer(layout.layer(*metal), f"m{index}") for index, metal in enumerate(metals, 1)}
    for metal in metals:
        tracer.connect(regions[metal])
    for level, (lower, upper) in enumerate(zip(metals, metals[1:]), 1):
        cut = tracer.make_layer(layout.layer(*VIAS[level]), f"v{level}")
        tracer.connect(regions[lower], cut)
        tracer.connect(cut, regions[upper])
    tracer.extract_netlist()
    net = tracer.probe_net(regions[layer], point)
    if net is None:
        raise LayoutError(f"{sheet.cell.name}: no {layer} metal at {point}")
    return {metal: tracer.shapes_of_net(net, regions[metal], True) for metal in metals}


# MOS transistors

def finger_widths(width, fingers):
    """Split a total width in nm over the fingers on the 5 nm grid; the first fingers take the spare steps."""
    steps, spare = divmod(width // GRID, fingers)
    if width % GRID:
        raise LayoutError(f"width {width} nm is off the grid")
    widths = [(steps + (index < spare)) * GRID for index in range(fingers)]
    if min(widths) < 150:
        raise LayoutError(f"a finger of {min(widths)} nm is below the 150 nm minimum")
    return widths


def active_height(w, nf):
    """Height of a MOS active in nm, w in um; fingers under 300 nm get wider contact regions."""
    return active_height_nm(finger_widths(nm(w), nf))


def active_height_nm(widths):
    return max(widths + [DOGBONE]) if min(widths) < DOGBONE else max(widths)


def fold_fits(w, nf, row_top):
    """Whether a MOS drawn in two rows with a shared gate bar stays within a row whose active is row_top nm tall.

    Both rows need an even finger count, so only multiples of 4 fold.
    """
    return nf >= 4 and nf % 4 == 0 and 2 * active_height(w, nf) + FOLD_HEIGHT <= row_top


def mos(layout, kind, w, l, nf, tie=False, reach=0, rows=1):
    """An sg13_lv MOS, w the total width in um over nf fingers.

    The gate bar lies above the active, the source bar below it and the drain
    strap (Metal2) across it. With tie, source and drain both go to the source
    bar. reach (nm) stretches the gate bar left, clear of the source column.
    With rows = 2 the fingers are split over two rows that share the gate bar,
    the upper row mirrored, so its drain strap and source bar face away from
    the lower row.
    """
    if kind not in ("n", "p"):
        raise LayoutError(f"kind {kind!r} is not n or p")
    width, length = nm(w), nm(l)
    if length < 130:
        raise LayoutError(f"l = {l} um is below 0.13 um")
    widths = finger_widths(width, nf)
    name = f"{kind}mos_w{width}_l{length}_nf{nf}" + ("_tie" if tie else "") + (f"_r{reach}" if reach else "")
    if rows == 1:
        return _mos_row(layout, name, kind, widths, length, tie, reach)
    if rows != 2 or nf % 4:
        raise LayoutError(f"{name}: {nf} fingers do not fold into {rows} rows")
    return _mos_folded(layout, name + "_folded", kind, widths, length, tie, reach)


def _steps(widths):
    """Strip indices where the finger width changes."""
    return {index for index in range(1, len(widths)) if widths[index] != widths[index - 1]}


def _mos_row(layout, name, kind, widths, length, tie, reach, steps=None, top=None, dogbone=None, gate=True,
             clear_right=False):
    """One row of fingers. steps, top and dogbone may be forced so that two rows line up;
    without gate the row draws no gate contacts nor Metal1 over its poly bar; clear_right
    keeps the gate bar's Metal1 clear of a Metal1 tie over the last strip."""
    nf = len(widths)
    steps = _steps(widths) if steps is None else steps
    dogbone = min(widths) < DOGBONE if dogbone is None else dogbone
    gap = CONT_TO_GATE_DOGBONE if dogbone else CONT_TO_GATE
    sheet = Sheet.new(layout, name)

    # Place strips and gates along x; the strip where the finger width steps is longer, for Act.c
    half = CONT_SIZE // 2
    centres = [ACTIV_OVER_CONT + half]
    gates = []
    for index in range(nf):
        before = STEP_TO_GATE if index in steps else gap
        after = STEP_TO_GATE if index + 1 in steps else gap
        left = centres[-1] + half + before
        gates.append((left, left + length))
        centres.append(left + length + after + half)
    right = centres[-1] + half + ACTIV_OVER_CONT

    # Draw the active, stepped at strip centres where finger widths differ
    ends = [0] + centres[1:-1] + [right]
    for index, finger in enumerate(widths):
        sheet.box(ACTIV, ends[index], 0, ends[index + 1], finger)
    heights = []
    for index, centre in enumerate(centres):
        near = [widths[k] for k in (index - 1, index) if 0 <= k < nf]
        if min(near) < DOGBONE:
            sheet.box(ACTIV, centre - half - ACTIV_OVER_CONT, 0, centre + half + ACTIV_OVER_CONT, DOGBONE)
            heights.append(DOGBONE)
        else:
            heights.append(min(near))
    top = max(heights + widths + ([top] if top else []))

    # Draw gate fingers and the poly bar that joins them
    bar_bottom = top + GATE_BAR_GAP
    bar_top = bar_bottom + CONT_SIZE + 2 * POLY_OVER_CONT
    for left, right_edge in gates:
        sheet.box(GATPOLY, left, -ENDCAP, right_edge, bar_bottom)
    poly_left, poly_right = gates[0][0], gates[-1][1]
    if poly_right - poly_left < CONT_SIZE + 2 * POLY_OVER_CONT:
        middle = (poly_left + poly_right) // 2
        poly_left, poly_right = snap_down(middle - 150), snap_down(middle - 150) + 300
    sheet.box(GATPOLY, poly_left, bar_bottom, poly_right, bar_top)
    bar_right = max(poly_right - 20, centres[0] - reach + 150)
    if clear_right:
        bar_right = min(bar_right, centres[-1] - STRIP // 2 - M1_SPACE)
    gate_bar = db.Box(min(poly_left + 20, centres[0] - reach - 150), bar_bottom + 20, bar_right, bar_top - 20)
    if gate:
        contact_right = min(poly_right - POLY_OVER_CONT, bar_right)
        contact_row(sheet, poly_left + POLY_OVER_CONT, contact_right, bar_bottom + POLY_OVER_CONT)
        sheet.box(METAL1, gate_bar.left, gate_bar.bottom, gate_bar.right, gate_bar.top)
        sheet.pin("g", METAL1, gate_bar)

    # Contact the strips; sources (even strips) reach down to the source bar
    source_bar_top = -SOURCE_BAR_GAP
    last_source = centres[-1 if tie or nf % 2 == 0 else -2]
    landing = VIA_SIZE // 2 + VIA_ENDCAP
    source_bar = db.Box(centres[0] - landing, source_bar_top - BAR, max(last_source + STRIP // 2, centres[0] + landing),
                        source_bar_top)
    drains = []
    for index, centre in enumerate(centres):
        contact_column(sheet, centre - half, ACTIV_OVER_CONT, heights[index] - ACTIV_OVER_CONT)
        to_bar = tie or index % 2 == 0
        strip = STRIP if to_bar else max(STRIP, 10 * -(-M1_AREA // (10 * heights[index])))
        sheet.box(METAL1, centre - strip // 2, source_bar_top if to_bar else 0, centre + strip // 2, heights[index])
        if not to_bar:
            drains.append(centre)
    sheet.box(METAL1, source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)
    sheet.pin("s", METAL1, source_bar)

    # Strap the drains on Metal2
    strap = None
    if drains:
        middle = snap(min(heights) // 2)
        for centre in drains:
            via(sheet, 1, centre, middle)
        strap = sheet.box(METAL2, drains[0] - 145, middle - BAR // 2, drains[-1] + 145, middle + BAR // 2)
        sheet.pin("d", METAL2, strap)

    # Add the implant and well of a PMOS
    if kind == "p":
        sheet.box(PSD, -PSD_OVER_ACTIV, -PSD_OVER_GATE, right + PSD_OVER_ACTIV, top + PSD_OVER_GATE)
        sheet.box(NWELL, -NWELL_OVER_PACTIV, -NWELL_OVER_PACTIV, right + NWELL_OVER_PACTIV, top + NWELL_OVER_PACTIV)

    left_edge, right_edge = min(gate_bar.left, source_bar.left, 0), max(gate_bar.right, right)
    sheet.marks.update({
        "g": db.Point(centres[0] - reach, gate_bar.center().y),
        "s": db.Point(centres[0], source_bar.center().y),
        "d": db.Point(drains[0], strap.center().y) if drains else None,
        "drains": [db.Point(x, strap.center().y) for x in drains],
        "left": left_edge, "right": right_edge,
        "extent": db.Box(left_edge, source_bar.bottom, right_edge, gate_bar.top),
        "source_bar": source_bar, "strap": strap, "gate_bar": gate_bar,
        "centres": centres, "heights": heights,
    })
    return sheet


def _mos_folded(layout, name, kind, widths, length, tie, reach):
    """Two rows of half the fingers each, the upper one mirrored over the shared gate bar.

    The lower row carries the gate contacts and faces the supply rail; the upper
    row's source bar is tied to the lower row's over the last strip, which is a
    source in both rows, and the drain straps are joined by Metal2 columns.
    """
    half_count = len(widths) // 2
    lower_widths, upper_widths = widths[:half_count], widths[half_count:]
    steps = _steps(lower_widths) | _steps(upper_widths)
    top = max(active_height_nm(lower_widths), active_height_nm(upper_widths))
    dogbone = min(widths) < DOGBONE
    rows = [_mos_row(layout, f"{name}_{part}", kind, part_widths, length, tie, reach, steps, top, dogbone,
                     gate=part == "lower", clear_right=True)
            for part, part_widths in (("lower", lower_widths), ("upper", upper_widths))]
    sheet = Sheet.new(layout, name)
    lower = sheet.place(rows[0])
    axis = rows[0].marks["gate_bar"].center().y
    upper = sheet.place(rows[1], 0, 2 * axis, mirror=True)

    # Tie the upper row's sources to the lower row's over the last strip
    last = rows[0].marks["centres"][-1]
    sheet.box(METAL1, last - STRIP // 2, rows[0].marks["heights"][-1], last + STRIP // 2,
              2 * axis - rows[1].marks["heights"][-1])

    # Join the drain straps at the first and last drain
    drains = rows[0].marks["drains"]
    if drains:
        low, high = lower.marks["strap"], upper.marks["strap"]
        for point in sorted({drains[0].x, drains[-1].x}):
            sheet.box(METAL2, point - M2_WIDTH // 2, low.top, point + M2_WIDTH // 2, high.bottom)

    extent = lower.marks["extent"] + upper.marks["extent"]
    sheet.pins.update({"g": lower.pins["g"], "s": lower.pins["s"] + upper.pins["s"]})
    if drains:
        sheet.pin("d", METAL2, upper.marks["strap"])
    sheet.marks.update({
        "g": lower.marks["g"], "s": lower.marks["s"], "d": upper.marks["d"], "drains": upper.marks["drains"],
        "left": extent.left, "right": extent.right, "extent": extent,
        "source_bar": lower.marks["source_bar"], "strap": upper.marks["strap"],
    })
    return sheet


# Taps

def ptap(layout, length):
    """A substrate tie strip, length in nm along x."""
    sheet = Sheet.new(layout, f"ptap_{length}")
    sheet.box(ACTIV, 0, 0, length, 300)
    sheet.box(PSD, -PSD_OVER_PTAP, -PSD_OVER_PTAP, length + PSD_OVER_PTAP, 300 + PSD_OVER_PTAP)
    left, right = contact_row(sheet, ACTIV_OVER_CONT + 50, length - ACTIV_OVER_CONT - 50, ACTIV_OVER_CONT)
    sheet.pin("tap", METAL1, sheet.box(METAL1, left - 50, 20, right + 50, 280))
    return sheet


def ntap(layout, length):
    """An NWell tie strip in its own NWell, length in nm along x."""
    sheet = Sheet.new(layout, f"ntap_{length}")
    sheet.box(ACTIV, 0, 0, length, 300)
    sheet.box(NWELL, -NWELL_OVER_NTAP, -NWELL_OVER_NTAP, length + NWELL_OVER_NTAP, 300 + NWELL_OVER_NTAP)
    left, right = contact_row(sheet, ACTIV_OVER_CONT + 50, length - ACTIV_OVER_CONT - 50, ACTIV_OVER_CONT)
    sheet.pin("tap", METAL1, sheet.box(METAL1, left - 50, 20, right + 50, 280))
    return sheet


# Resistor

def rppd(layout, w, l):
    """An rppd resistor, body w by l um along y from y = 0, heads p (below) and m (above) on Metal1."""
    width, length = nm(w), nm(l)
    if width < 500 or length < 500:
        raise LayoutError(f"rppd {w} x {l} um is below the 0.5 um minimum")
    sheet = Sheet.new(layout, f"rppd_w{width}_l{length}")
    head = 430
    sheet.box(POLYRES, 0, 0, width, length)
    sheet.box(GATPOLY, 0, -head, width, length + head)
    sheet.box(SALBLOCK, -200, 0, width + 200, length)
    sheet.box(PSD, -180, -head - 180, width + 180, length + head + 180)
    sheet.box(EXTBLOCK, -180, -head - 180, width + 180, 0)
    sheet.box(EXTBLOCK, -200, 0, width + 200, length)
    sheet.box(EXTBLOCK, -180, length, width + 180, length + head + 180)

    # Contact both heads 200 nm from the salicide block, as Rppd.c requires exactly
    for terminal, bottom in (("p", -200 - CONT_SIZE), ("m", length + 200)):
        left, right = contact_row(sheet, POLY_OVER_CONT, width - POLY_OVER_CONT, bottom)
        metal = sheet.box(METAL1, min(left - 50, 20), bottom - 70, max(right + 50, width - 20), bottom + CONT_SIZE + 70)
        sheet.pin(terminal, METAL1, metal)
    sheet.marks.update({"body": db.Box(0, 0, width, length)})
    return sheet
