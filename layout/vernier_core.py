# Layout of the converter analog core

import argparse
import sys
from pathlib import Path

import klayout.db as db

# Take the package from this checkout even where it is not installed
sys.path.insert(1, str(Path(__file__).resolve().parent.parent))

import primitives as p  # noqa: E402
from avelo_vernier.sizing_file import DEFAULT, SizingError, load  # noqa: E402

OUT = Path("build/gds/vernier_core.gds")

# Channel tracks, from the NMOS row up to the PMOS row
TRACKS = ["vbn", "ns", "nm", "tb", "sn", "fb", "chain", "g0", "enable", "ps", "vbp"]
TRACK_PITCH = 480
CHANNEL_MARGIN = 400

# Rows and spacing, in nm
RAIL = 600
RAIL_GAP = 300
EDGE = 400
PAIR_GAP = 600
TAP_INSET = 250
SHIELD_WIDTH = 1000
SHIELD_CLEARANCE = 500
COVER_MARGIN = 300
COVER_CLOSING = 300
STACK_HALF = 400
STACK_INSET = 50
REACH = p.COLUMN_PITCH
HALF_COLUMN = p.M2_WIDTH // 2
VIA_REACH = p.VIA_SIZE // 2 + p.VIA_ENDCAP
CLEAR = 210
JOG = 1000


class Plan:
    """Heights shared by every cell of both rings and by the bias, so that rails and tracks line up."""

    def __init__(self, nmos_top, pmos_top):
        self.nmos_top, self.pmos_top = nmos_top, pmos_top
        self.nmos_base = RAIL + RAIL_GAP + p.SOURCE_BAR_REACH
        first = self.nmos_base + nmos_top + p.GATE_BAR_REACH + CHANNEL_MARGIN
        self.tracks = {name: first + index * TRACK_PITCH for index, name in enumerate(TRACKS)}
        self.pmos_base = self.tracks[TRACKS[-1]] + CHANNEL_MARGIN + p.GATE_BAR_REACH + pmos_top
        self.height = self.pmos_base + p.SOURCE_BAR_REACH + RAIL_GAP + RAIL

    def rows(self, kind, size):
        """Two rows for a many-finger device that folds within its row's height, else one."""
        top = self.pmos_top if kind == "p" else self.nmos_top
        return 2 if p.fold_fits(size["w"], size["nf"], top) else 1


def plan_for(sizes, sections, nmos_least=0):
    """Each row as tall as the tallest device of the sections given, the NMOS row at least nmos_least."""
    tallest = {"n": nmos_least, "p": 0}
    for section in sections:
        for name, entry in sizes[section].items():
            if isinstance(entry, dict) and "nf" in entry:
                kind = "p" if name.endswith("_p") or name == "startup_pull" else "n"
                tallest[kind] = max(tallest[kind], p.active_height(entry["w"], entry["nf"]))
    return Plan(tallest["n"], tallest["p"])


class Devices:
    """Primitive cells, drawn once for each set of parameters."""

    def __init__(self, layout):
        self.layout, self.made = layout, {}

    def get(self, key, draw):
        if key not in self.made:
            self.made[key] = draw()
        return self.made[key]

    def mos(self, kind, size, tie=False, reach=0, rows=1):
        return self.get((kind, size["w"], size["l"], size["nf"], tie, reach, rows),
                        lambda: p.mos(self.layout, kind, size["w"], size["l"], size["nf"], tie=tie, reach=reach,
                                      rows=rows))

    def rppd(self, size):
        return self.get(("rppd", size["w"], size["l"]), lambda: p.rppd(self.layout, size["w"], size["l"]))

    def tap(self, kind, length):
        return self.get((kind + "tap", length), lambda: (p.ptap if kind == "p" else p.ntap)(self.layout, length))


class Router:
    """Metal2 columns and Metal3 channel tracks of one sheet, with a check for clashes between nets."""

    def __init__(self, sheet, plan):
        self.sheet, self.plan = sheet, plan
        self.columns, self.segments = [], []

    def column(self, net, x, vias=(), tracks=(), straps=(), ends=()):
        """A column at x with Via1 cuts at the y values in vias, Via2 cuts at the tracks named,
        joined to the Metal2 straps given and running exactly to the y values in ends."""
        centres = list(vias) + [self.plan.tracks[name] for name in tracks]
        low = min([y - VIA_REACH for y in centres] + [box.bottom for box in straps] + list(ends))
        high = max([y + VIA_REACH for y in centres] + [box.top for box in straps] + list(ends))
        self.columns.append((net, x, low, high))
        self.sheet.box(p.METAL2, x - HALF_COLUMN, low, x + HALF_COLUMN, high)
        for box in straps:
            self.sheet.box(p.METAL2, min(box.left, x - HALF_COLUMN), box.bottom, max(box.right, x + HALF_COLUMN), box.top)
        for y in vias:
            p.via(self.sheet, 1, x, y)
        for name in tracks:
            p.via(self.sheet, 2, x, self.plan.tracks[name])

    def segment(self, net, track, left, right, to_left=False, to_right=False):
        """A Metal3 piece of a track; an end not taken to an edge reaches past its via."""
        y = self.plan.tracks[track]
        left = left if to_left else left - VIA_REACH
        right = right if to_right else right + VIA_REACH
        self.segments.append((net, track, left, right))
        self.sheet.box(p.METAL3, left, y - p.M3_WIDTH // 2, right, y + p.M3_WIDTH // 2)

    def check(self):
        for index, (net, x, low, high) in enumerate(self.columns):
            for other, x2, low2, high2 in self.columns[index + 1:]:
                if other != net and abs(x - x2) < p.M2_WIDTH + CLEAR and low < high2 + CLEAR and low2 < high + CLEAR:
                    raise p.LayoutError(f"{self.sheet.cell.name}: columns {net} and {other} clash at x = {x}, {x2}")
        for index, (net, track, left, right) in enumerate(self.segments):
            for other, track2, left2, right2 in self.segments[index + 1:]:
                if track == track2 and other != net and left < right2 + CLEAR and left2 < right + CLEAR:
                    raise p.LayoutError(f"{self.sheet.cell.name}: track {track} holds {net} and {other} together")


def fet(size, rail=True, tie=False):
    """A device of a pair: its size, whether its source sits on the supply rail, and whether S and D are tied."""
    return size, rail, tie


class Slice:
    """A stretch of rows: PMOS under the vdda rail, the channel, and NMOS over the vssa rail."""

    def __init__(self, layout, devices, plan, name):
        self.sheet = p.Sheet.new(layout, name)
        self.devices, self.plan = devices, plan
        self.route = Router(self.sheet, plan)
        self.cursor = EDGE
        self.on_rail = []

    def device(self, kind, size, tie=False, reach=0):
        return self.devices.mos(kind, size, tie=tie, reach=reach, rows=self.plan.rows(kind, size))

    def pair(self, pmos=None, nmos=None, reach=0, span=0):
        """Place a PMOS, mirrored so that its gate bar faces the channel, over an NMOS, first strips lined up.

        The pair takes at least span nm of the row. Returns both placements and the x of their first strips.
        """
        drawn = [(kind, self.device(kind, spec[0], tie=spec[2], reach=reach), spec[1])
                 for kind, spec in (("p", pmos), ("n", nmos)) if spec]
        left = min(sheet.marks["left"] for _, sheet, _ in drawn)
        right = max(sheet.marks["right"] for _, sheet, _ in drawn)
        origin = self.cursor - left
        placed = {"p": None, "n": None}
        for kind, sheet, rail in drawn:
            if kind == "p":
                placed[kind] = self.sheet.place(sheet, origin, self.plan.pmos_base, mirror=True)
            else:
                placed[kind] = self.sheet.place(sheet, origin, self.plan.nmos_base)
            if rail:
                self.on_rail.append((kind, placed[kind]))
        self.cursor = origin + max(right, left + span) + PAIR_GAP
        return placed["p"], placed["n"], origin + p.ACTIV_OVER_CONT + p.CONT_SIZE // 2

    def finish(self):
        """Draw rails, taps, the PMOS implant and well, and bridges from sources to the rails."""
        width = p.snap(self.cursor - PAIR_GAP + EDGE)
        sheet, plan = self.sheet, self.plan
        sheet.box(p.METAL1, 0, 0, width, RAIL)
        sheet.box(p.METAL1, 0, plan.height - RAIL, width, plan.height)
        length = width - 2 * TAP_INSET
        sheet.place(self.devices.tap("p", length), TAP_INSET, (RAIL - 300) // 2)
        sheet.place(self.devices.tap("n", length), TAP_INSET, plan.height - (RAIL + 300) // 2)
        sheet.box(p.PSD, 0, plan.pmos_base - plan.pmos_top - p.PSD_OVER_GATE, width, plan.pmos_base + p.PSD_OVER_GATE)
        sheet.box(p.NWELL, 0, plan.pmos_base - plan.pmos_top - p.NWELL_OVER_PACTIV, width,
                  plan.height - (RAIL - 300) // 2 + p.NWELL_OVER_NTAP)
        for kind, placed in self.on_rail:
            bar = placed.marks["source_bar"]
            if kind == "n":
                sheet.box(p.METAL1, bar.left, RAIL, bar.right, bar.bottom)
            else:
                sheet.box(p.METAL1, bar.left, bar.top, bar.right, plan.height - RAIL)
        sheet.marks["width"] = width
        return width

    def through(self, width, *tracks):
        for track in tracks:
            self.route.segment(track, track, 0, width, True, True)


def gate(placed):
    return placed.marks["g"].y


def source(placed):
    return placed.marks["s"].y


def strap(placed):
    return placed.marks["strap"]


def starving_span(part, sizes):
    """Row length of the wider starving pair, so that slow and fast cells keep one width."""
    spans = []
    for ring in ("slow", "fast"):
        pmos, nmos = (part.device(kind, sizes[ring][f"starve_{kind}"]) for kind in "pn")
        spans.append(max(pmos.marks["right"], nmos.marks["right"]) - min(pmos.marks["left"], nmos.marks["left"]))
    return max(spans)


def draw_cell(layout, devices, plan, sizes, ring):
    """Delay cell vdl_cell_s or vdl_cell_f; the two differ only in their starving devices."""
    cell, starve = sizes["cell"], sizes[ring]
    part = Slice(layout, devices, plan, f"vdl_cell_{ring[0]}")
    route = part.route

    # Place starving devices
    mps, mns, _ = part.pair(fet(starve["starve_p"]), fet(starve["starve_n"]), span=starving_span(part, sizes))
    route.column("vbp", mps.marks["g"].x, [gate(mps)], ["vbp"])
    route.column("ps", mps.marks["d"].x, tracks=["ps"], straps=[strap(mps)])
    route.column("vbn", mns.marks["g"].x, [gate(mns)], ["vbn"])
    route.column("ns", mns.marks["d"].x, tracks=["ns"], straps=[strap(mns)])

    # Place gating devices; the ring lands their gate on enable or g0
    mpg, mng, _ = part.pair(fet(cell["gate_p"], rail=False), fet(cell["gate_n"], rail=False), reach=REACH)
    gate_x = mpg.marks["g"].x
    route.column("g", gate_x, [gate(mpg), gate(mng)])
    route.column("ps", mpg.marks["s"].x, [source(mpg)], ["ps"])
    route.column("ns", mng.marks["s"].x, [source(mng)], ["ns"])
    route.column("sn", mpg.marks["d"].x, tracks=["sn"], straps=[strap(mpg)])
    route.column("nm", mng.marks["d"].x, tracks=["nm"], straps=[strap(mng)])

    # Place input devices
    mpi, mni, _ = part.pair(fet(cell["inv_p"], rail=False), fet(cell["inv_n"], rail=False), reach=REACH)
    in_x = mpi.marks["g"].x
    route.column("in", in_x, [gate(mpi), gate(mni)], ["chain"])
    route.column("ps", mpi.marks["s"].x, [source(mpi)], ["ps"])
    route.column("nm", mni.marks["s"].x, [source(mni)], ["nm"])
    route.column("sn", mpi.marks["d"].x, tracks=["sn"], straps=[strap(mpi), strap(mni)])

    # Place the restoring inverter and the tap buffers
    mpr, mnr, first = part.pair(fet(cell["rest_p"]), fet(cell["rest_n"]))
    route.column("sn", first, [gate(mpr), gate(mnr)], ["sn"])
    out_x = mpr.marks["d"].x
    route.column("out", out_x, tracks=["chain"], straps=[strap(mpr), strap(mnr)])
    mpb1, mnb1, first = part.pair(fet(cell["buf1_p"]), fet(cell["buf1_n"]))
    route.column("out", first, [gate(mpb1), gate(mnb1)], ["chain"])
    route.column("tb", mpb1.marks["d"].x, tracks=["tb"], straps=[strap(mpb1), strap(mnb1)])
    mpb2, mnb2, tb_end = part.pair(fet(cell["buf2_p"]), fet(cell["buf2_n"]))
    route.column("tb", tb_end, [gate(mpb2), gate(mnb2)], ["tb"])

    # Place the load capacitors last, so that every tap wire has the same neighbours
    mcp, mcn, sn_end = part.pair(fet(cell["cap_p"], tie=True), fet(cell["cap_n"], tie=True))
    route.column("sn", sn_end, [gate(mcp), gate(mcn)], ["sn"])
    width = part.finish()

    # Run the tap wire from the buffer to the top edge
    tap_x = mpb2.marks["d"].x
    route.column("tap", tap_x, straps=[strap(mpb2), strap(mnb2)], ends=[plan.height])

    # Lay the tracks
    part.through(width, "vbn", "vbp", "enable", "fb")
    route.segment("ns", "ns", mns.marks["d"].x, mng.marks["s"].x)
    route.segment("nm", "nm", mng.marks["d"].x, mni.marks["s"].x)
    route.segment("ps", "ps", mps.marks["d"].x, mpi.marks["s"].x)
    route.segment("sn", "sn", mpg.marks["d"].x, sn_end)
    route.segment("tb", "tb", mpb1.marks["d"].x, tb_end)
    route.segment("in", "chain", 0, in_x, to_left=True)
    route.segment("out", "chain", out_x, width, to_right=True)
    route.check()
    cover_starved_node(part.sheet, plan, sn_end)

    part.sheet.marks.update({"gate_x": gate_x, "tap": db.Point(tap_x, plan.height - 100)})
    return part.sheet


def cover_starved_node(sheet, plan, x):
    """Metal4 over every metal of the starved node, tied down to the vssa rail under the column at x."""
    metal = db.Region()
    for region in p.net_metal(sheet, p.METAL3, db.Point(x, plan.tracks["sn"])).values():
        metal += region

    # Grow the metal, then close gaps narrower than the Metal4 spacing
    plate = metal.sized(COVER_MARGIN + COVER_CLOSING).sized(-COVER_CLOSING)

    # Drop a via stack from the plate to the rail
    stack = sheet.box(p.METAL2, x - STACK_HALF, STACK_INSET, x + STACK_HALF, RAIL - STACK_INSET)
    sheet.box(p.METAL3, stack.left, stack.bottom, stack.right, stack.top)
    for level in (1, 2, 3):
        p.via_array(sheet, level, stack)
    plate += db.Region(db.Box(stack.left, stack.bottom, stack.right, plan.tracks["sn"]))
    for polygon in plate.merged().each():
        sheet.shapes(p.METAL4).insert(polygon)


def draw_launch(layout, devices, plan, logic, ring):
    """NAND of launch and enable, then the inverter to g0; nc drops from its track to the chain here."""
    part = Slice(layout, devices, plan, f"vdl_launch_{ring[0]}")
    route = part.route

    # Place the NAND pair on launch
    mpa, mna, _ = part.pair(fet(logic["nand_p"]), fet(logic["nand_n"], rail=False), reach=REACH)
    launch_x = mpa.marks["g"].x
    route.column("launch", launch_x, [gate(mpa), gate(mna)])
    route.column("na", mpa.marks["d"].x, tracks=["sn"], straps=[strap(mpa), strap(mna)])
    route.column("nx", mna.marks["s"].x, [source(mna)], ["nm"])

    # Place the NAND pair on enable
    mpb, mnb, first = part.pair(fet(logic["nand_p"]), fet(logic["nand_n"]))
    route.column("enable", first, [gate(mpb), gate(mnb)], ["enable"])
    route.column("na", mpb.marks["d"].x, tracks=["sn"], straps=[strap(mpb)])
    route.column("nx", mnb.marks["d"].x, tracks=["nm"], straps=[strap(mnb)])

    # Place the inverter that drives g0
    mpc, mnc, na_end = part.pair(fet(logic["and_inv_p"]), fet(logic["and_inv_n"]))
    route.column("na", na_end, [gate(mpc), gate(mnc)], ["sn"])
    g0_x = mpc.marks["d"].x
    route.column("g0", g0_x, tracks=["g0"], straps=[strap(mpc), strap(mnc)])

    # Drop the feedback node to the chain track of cell 0
    jog_x = part.cursor
    route.column("nc", jog_x, tracks=["fb", "chain"])
    part.cursor += PAIR_GAP
    width = part.finish()

    part.through(width, "vbn", "vbp", "enable")
    route.segment("na", "sn", mpa.marks["d"].x, na_end)
    route.segment("nx", "nm", mna.marks["s"].x, mnb.marks["d"].x)
    route.segment("g0", "g0", g0_x, width, to_right=True)
    route.segment("nc", "fb", jog_x, width, to_right=True)
    route.segment("nc", "chain", jog_x, width, to_right=True)
    route.check()
    part.sheet.marks["launch"] = db.Point(launch_x, plan.tracks["chain"])
    return part.sheet


def draw_closing(layout, devices, plan, cell, ring):
    """The closing inverter from n7 back to nc, sized as every stage's input pair."""
    part = Slice(layout, devices, plan, f"vdl_close_{ring[0]}")
    route = part.route
    mp, mn, first = part.pair(fet(cell["inv_p"]), fet(cell["inv_n"]))
    route.column("n7", first, [gate(mp), gate(mn)], ["chain"])
    route.column("nc", mp.marks["d"].x, tracks=["fb"], straps=[strap(mp), strap(mn)])
    part.finish()
    route.segment("n7", "chain", 0, first, to_left=True)
    route.segment("nc", "fb", 0, mp.marks["d"].x, to_left=True)
    route.check()
    return part.sheet


def draw_ring(layout, devices, plan, sizes, ring, delay_cell):
    """Launch gate, the delay cells in a row, and the closing inverter."""
    sheet = p.Sheet.new(layout, f"vdl_ring_{ring[0]}")
    launch = draw_launch(layout, devices, plan, sizes["ring_logic"], ring)
    closing = draw_closing(layout, devices, plan, sizes["cell"], ring)
    sheet.marks["launch"] = sheet.place(launch).marks["launch"]
    x = launch.marks["width"]
    taps = []
    for index in range(sizes["ring"]["cells"]):
        taps.append(sheet.place(delay_cell, x).marks["tap"])

        # Land cell 0's gating on g0 and the others on enable
        gate_x = x + delay_cell.marks["gate_x"]
        y = plan.tracks["g0" if index == 0 else "enable"]
        p.via(sheet, 2, gate_x, y)
        if index == 0:
            sheet.box(p.METAL3, x, y - p.M3_WIDTH // 2, gate_x + VIA_REACH, y + p.M3_WIDTH // 2)
        x += delay_cell.marks["width"]
    sheet.place(closing, x)
    sheet.marks.update({"taps": taps, "width": x + closing.marks["width"]})
    return sheet


def draw_bias(layout, devices, plan, bias):
    """Constant-gm reference: MN1, MN2 and R1 under the mirror MP3, MP4, with start-up and decoupling."""
    part = Slice(layout, devices, plan, "vdl_bias")
    route = part.route

    # Place the mirror over its diode
    mp3, mn1, _ = part.pair(fet(bias["mirror_p"]), fet(bias["diode_n"]))
    route.column("vbp", mp3.marks["g"].x, [gate(mp3)], ["vbp"])
    route.column("vbp", mp3.marks["d"].x, tracks=["vbp"], straps=[strap(mp3)])
    route.column("vbn", mn1.marks["g"].x, [gate(mn1)], ["vbn"])
    route.column("vbn", mn1.marks["d"].x, tracks=["vbn"], straps=[strap(mn1)])

    # Place the output mirror over the multiplied device
    mp4, mn2, _ = part.pair(fet(bias["out_p"]), fet(bias["mult_n"], rail=False), reach=REACH)
    route.column("vbp", mp4.marks["g"].x, [gate(mp4)], ["vbp"])
    route.column("vbn", mp4.marks["d"].x, tracks=["vbn"], straps=[strap(mp4)])
    route.column("vbn", mn2.marks["g"].x, [gate(mn2)], ["vbn"])
    drains = mn2.marks["drains"]
    route.column("vbp", drains[len(drains) // 2].x, tracks=["vbp"], straps=[strap(mn2)])
    nr_x = mn2.marks["s"].x
    route.column("nr", nr_x, [source(mn2)], ["nm"])

    # Place the start-up devices; MNU's source column also holds MPU's gate at vssa, and MNK comes
    # after MPU so that its vbp column stays clear of MPU's su column
    mpu, mnu, _ = part.pair(fet(bias["startup_pull"]), fet(bias["startup_sense"]), reach=REACH)
    route.column("vssa", mnu.marks["s"].x, [source(mnu), gate(mpu)])
    route.column("vbn", mnu.marks["g"].x, [gate(mnu)], ["vbn"])
    route.column("su", mnu.marks["d"].x, tracks=["sn"], straps=[strap(mnu)])
    route.column("su", mpu.marks["d"].x, tracks=["sn"], straps=[strap(mpu)])
    _, mnk, _ = part.pair(nmos=fet(bias["startup_kick"]))
    route.column("su", mnk.marks["g"].x, [gate(mnk)], ["sn"])
    route.column("vbp", mnk.marks["d"].x, tracks=["vbp"], straps=[strap(mnk)])

    # Place the bias decoupling
    mcbp, mcbn, first = part.pair(fet(bias["decap_p"], tie=True), fet(bias["decap_n"], tie=True))
    route.column("vbp", first, [gate(mcbp)], ["vbp"])
    route.column("vbn", first, [gate(mcbn)], ["vbn"])

    # Lay R1 along the NMOS row; its right head goes down to vssa
    resistor = devices.rppd(bias["res"])
    anchor = part.cursor + resistor.marks["body"].height() + 610
    r1 = part.sheet.place(resistor, anchor, plan.nmos_base + 200, rotation=1)
    head_m, head_p = r1.box("m"), r1.box("p")
    part.sheet.box(p.METAL1, head_p.left, RAIL, head_p.right, head_p.top)
    res_x = p.snap(head_m.center().x)
    route.column("nr", res_x, [head_m.center().y], ["nm"])
    part.cursor = anchor + 610 + PAIR_GAP
    width = part.finish()

    part.through(width, "vbn", "vbp")
    route.segment("nr", "nm", nr_x, res_x)
    route.segment("su", "sn", mnu.marks["d"].x, max(mpu.marks["d"].x, mnk.marks["g"].x))
    route.check()
    return part.sheet


def plan_risers(bias_tracks, bias_y, tracks, mirrored, bias_width, ring_x):
    """Metal2 risers from the bias lines and enable to the tracks of both rings.

    Returns for each net its riser x, its Via2 heights and its Metal3 runs. A bias line
    leaves the bias on its own track and joins a ring track that lies close by through
    a Metal3 jog at the riser, so that no two Via2 cuts crowd. The order of the vbn and
    vbp risers is the first whose runs keep clear of each other's.
    """
    def runs(order):
        found = {}
        for index, net in enumerate(order + ("enable",)):
            x = bias_width + 700 + 800 * index
            ring = [tracks[net], mirrored(tracks[net])]
            boxes = [db.Box(x - VIA_REACH, y - p.M3_WIDTH // 2, ring_x, y + p.M3_WIDTH // 2) for y in ring]
            cuts = list(ring)
            if net != "enable":
                exit_y = bias_y + bias_tracks[net]
                boxes.append(db.Box(bias_width, exit_y - p.M3_WIDTH // 2, x + VIA_REACH, exit_y + p.M3_WIDTH // 2))
                nearest = min(ring, key=lambda y: abs(y - exit_y))
                if abs(nearest - exit_y) < JOG:
                    boxes.append(db.Box(x - VIA_REACH, min(exit_y, nearest) - p.M3_WIDTH // 2, x + VIA_REACH,
                                        max(exit_y, nearest) + p.M3_WIDTH // 2))
                else:
                    cuts.append(exit_y)
            found[net] = (x, cuts, boxes)
        return found

    for order in (("vbp", "vbn"), ("vbn", "vbp")):
        found = runs(order)
        nets = list(found)
        if not any(box.enlarged(CLEAR - 1).overlaps(other)
                   for index, net in enumerate(nets) for other_net in nets[index + 1:]
                   for box in found[net][2] for other in found[other_net][2]):
            return found
    raise p.LayoutError("vernier_core: the bias lines cannot reach the rings' tracks without a clash")


def draw_core(sizes):
    layout = db.Layout()
    layout.dbu = p.DBU
    devices = Devices(layout)
    plan = plan_for(sizes, ("cell", "slow", "fast", "ring_logic"))
    bias_plan = plan_for(sizes, ("bias",), p.nm(sizes["bias"]["res"]["w"]) + 400)
    cells = {ring: draw_cell(layout, devices, plan, sizes, ring) for ring in ("slow", "fast")}
    if cells["slow"].marks["width"] != cells["fast"].marks["width"]:
        raise p.LayoutError("the slow and fast cells differ in width")
    rings = {ring: draw_ring(layout, devices, plan, sizes, ring, cells[ring]) for ring in ("slow", "fast")}
    bias = draw_bias(layout, devices, bias_plan, sizes["bias"])

    top = p.Sheet.new(layout, "vernier_core")
    tracks, height = plan.tracks, plan.height
    bias_width = bias.marks["width"]
    ring_x = p.snap(bias_width + 3600)
    ring_end = ring_x + rings["slow"].marks["width"]
    fast_y = -(2 * SHIELD_CLEARANCE + SHIELD_WIDTH)

    def mirrored(y):
        return fast_y - y

    # Place the bias level with the slow ring's top, the slow ring over the shield and the fast ring mirrored under it
    bias_y = height - bias_plan.height
    top.place(bias, 0, bias_y)
    slow = top.place(rings["slow"], ring_x, 0)
    fast = top.place(rings["fast"], ring_x, fast_y, mirror=True)

    # Join the bias rails to the slow ring; vssa drops to the ring's rail beside the bias
    top.box(p.METAL1, bias_width, height - RAIL, ring_x, height)
    top.box(p.METAL1, bias_width, 0, ring_x, RAIL)
    top.box(p.METAL1, bias_width, min(bias_y, 0), bias_width + RAIL, max(bias_y, 0) + RAIL)

    # Run bias and enable risers between the bias and the rings
    risers = plan_risers(bias_plan.tracks, bias_y, tracks, mirrored, bias_width, ring_x)
    for net, (x, cuts, runs) in risers.items():
        top.box(p.METAL2, x - 150, min(cuts) - VIA_REACH, x + 150, max(cuts) + VIA_REACH)
        for y in cuts:
            p.via(top, 2, x, y)
        for run in runs:
            top.box(p.METAL3, run.left, run.bottom, run.right, run.top)

    # Draw the shield and tie it to both vssa rails past the ring ends
    shield = top.box(p.METAL2, ring_x, -SHIELD_CLEARANCE - SHIELD_WIDTH, ring_end + 1200, -SHIELD_CLEARANCE)
    joint = top.box(p.METAL1, ring_end, fast_y - RAIL, ring_end + 1200, RAIL)
    p.via_array(top, 1, db.Box(ring_end, shield.bottom, joint.right, shield.top))

    # Tie both vdda rails through a Metal3 strap past the ring ends
    strap_left, strap_right = ring_end + 2000, ring_end + 3000
    for low in (height - RAIL, mirrored(height)):
        top.box(p.METAL1, ring_end, low, strap_right, low + RAIL)
        pad = top.box(p.METAL2, strap_left, low, strap_right, low + RAIL)
        p.via_array(top, 1, pad)
        p.via_array(top, 2, pad)
    vdda = top.box(p.METAL3, strap_left, mirrored(height), strap_right, height)

    # Label the ports
    top.label(p.METAL2, "start", slow.marks["launch"].x, slow.marks["launch"].y)
    top.label(p.METAL2, "stop", fast.marks["launch"].x, fast.marks["launch"].y)
    top.label(p.METAL2, "enable", risers["enable"][0], -SHIELD_CLEARANCE - SHIELD_WIDTH // 2)
    for ring, placed in (("s", slow), ("f", fast)):
        for index, point in enumerate(placed.marks["taps"]):
            top.label(p.METAL2, f"tap_{ring}{index}", point.x, point.y)
    top.label(p.METAL3, "vdda", vdda.center().x, vdda.center().y)
    top.label(p.METAL2, "vssa", shield.center().x, shield.center().y)
    return layout


def write_gds(layout, path):
    """Write through a temporary name in the same folder, so that a failure leaves no partial GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        layout.write(str(temporary), options)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the GDS of the converter analog core from the sizing file.")
    parser.add_argument("--sizing", default=str(DEFAULT), help="sizing file (default: sizing/vernier_core.toml)")
    parser.add_argument("--out", default=str(OUT), help=f"GDS to write (default: {OUT})")
    args = parser.parse_args(argv)
    try:
        sizes = load(args.sizing)
        print(f"vernier_core: drawing from {args.sizing}")
        layout = draw_core(sizes)
    except (SizingError, p.LayoutError) as error:
        print(f"vernier_core: {error}", file=sys.stderr)
        return 1
    write_gds(layout, args.out)
    print(f"vernier_core: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
