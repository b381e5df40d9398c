# Tests of the converter core layout

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from avelo_vernier.sizing_file import load

ROOT = Path(__file__).resolve().parent.parent
WRITER = ROOT / "layout" / "vernier_core.py"
SIZING = ROOT / "sizing" / "vernier_core.toml"

sys.path.insert(0, str(WRITER.parent))
import primitives  # noqa: E402
import vernier_core as writer  # noqa: E402

METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0)}
VIAS = {("metal1", "metal2"): (19, 0), ("metal2", "metal3"): (29, 0), ("metal3", "metal4"): (49, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
SHIELD = METALS["metal2"]
COVER = METALS["metal4"]
WIRING = ["metal1", "metal2", "metal3"]
FRONT = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0)}


def ring_cells(sizing=SIZING):
    return load(sizing)["ring"]["cells"]


def ports(cells):
    return (["start", "stop", "enable"] + [f"tap_s{i}" for i in range(cells)] + [f"tap_f{i}" for i in range(cells)]
            + ["vdda", "vssa"])


def write_layout(out, sizing=SIZING):
    print(f"writing {out} from {sizing}")
    return subprocess.run([sys.executable, str(WRITER), "--sizing", str(sizing), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT, timeout=300)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def connectivity(layout):
    """Nets of Metal1 to Metal3 with their vias and labels."""
    top = layout.cell("vernier_core")
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_polygon_layer(layout.layer(*spec), name) for name, spec in METALS.items()}
    for name, spec in LABELS.items():
        text = netlist.make_text_layer(layout.layer(*spec), name + "_label")
        netlist.connect(layers[name])
        netlist.connect(layers[name], text)
    for (lower, upper), spec in VIAS.items():
        cut = netlist.make_polygon_layer(layout.layer(*spec), f"via_{lower}")
        netlist.connect(layers[lower], cut)
        netlist.connect(cut, layers[upper])
    netlist.extract_netlist()
    return netlist, layers


def ring_boxes(layout):
    top = layout.cell("vernier_core")
    boxes = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name in ("vdl_ring_s", "vdl_ring_f"):
            assert name not in boxes, f"{name} is placed twice"
            boxes[name] = instance.bbox()
    assert set(boxes) == {"vdl_ring_s", "vdl_ring_f"}, f"ring instances found: {sorted(boxes)}"
    return boxes


def gap_band(boxes):
    lower, upper = sorted(boxes.values(), key=lambda box: box.bottom)
    left = min(box.left for box in boxes.values())
    right = max(box.right for box in boxes.values())
    return lower, upper, db.Box(left, lower.top, right, upper.bottom)


def shield_problems(layout):
    """What keeps the Metal2 shield from lying whole between the rings, along them, on vssa."""
    boxes = ring_boxes(layout)
    lower, upper, band = gap_band(boxes)
    if band.height() <= 0:
        return [f"the ring instances overlap in y ({lower} and {upper})"]

    # Find the Metal2 pieces inside the gap
    top = layout.cell("vernier_core")
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*SHIELD))).merged()
    inside = db.Box(band.left, band.bottom + 1, band.right, band.top - 1)
    pieces = [piece for piece in metal2.each() if piece.bbox().overlaps(inside)]
    if len(pieces) != 1:
        return [f"the gap between the rings holds {len(pieces)} pieces of Metal2, not one shield"]
    shield = pieces[0].bbox()

    # One piece projects onto x as an interval, so its box tells its length
    problems = []
    if shield.bottom < lower.top or shield.top > upper.bottom:
        problems.append(f"the shield {shield} reaches into a ring (gap {band.bottom} to {band.top})")
    if shield.left > band.left or shield.right < band.right:
        problems.append(f"the shield spans x {shield.left} to {shield.right}, the rings {band.left} to {band.right}")

    # Follow the shield's net to its label and into both rings
    netlist, layers = connectivity(layout)
    probe = pieces[0].decompose_trapezoids()[0].bbox().center()
    net = netlist.probe_net(layers["metal2"], probe)
    if net is None or net.expanded_name() != "vssa":
        problems.append(f"the shield is on net {net.expanded_name() if net else None}, not vssa")
    reach = db.Region()
    for layer in layers.values():
        reach += netlist.shapes_of_net(net, layer, True) if net else db.Region()
    for name, box in boxes.items():
        if not reach.overlapping(db.Region(box)).count():
            problems.append(f"the shield's net does not reach into {name}")
    return problems


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "vernier_core.gds"
    result = write_layout(out)
    assert result.returncode == 0, result.stderr
    return out


def without_shield(layout):
    """The top cell's own Metal2 shape in the gap, removed; returns its box."""
    _, _, band = gap_band(ring_boxes(layout))
    shapes = layout.cell("vernier_core").shapes(layout.layer(*SHIELD))
    found = [shape for shape in shapes.each() if shape.bbox().overlaps(band)]
    assert len(found) == 1
    box = found[0].bbox()
    shapes.erase(found[0])
    return shapes, box


# Shield between the rings

def test_hierarchy(built):
    layout = read(built)
    names = {cell.name for cell in layout.each_cell()}
    assert {"vdl_cell_s", "vdl_cell_f", "vdl_ring_s", "vdl_ring_f", "vdl_bias", "vernier_core"} <= names
    assert [cell.name for cell in layout.top_cells()] == ["vernier_core"]


def test_shield_lies_between_the_rings(built):
    print("checking the shield of the built layout")
    assert shield_problems(read(built)) == []


def test_short_shield_is_found(built):
    layout = read(built)
    shapes, box = without_shield(layout)
    band = gap_band(ring_boxes(layout))[2]
    shapes.insert(db.Box(band.left + 10, box.bottom, box.right, box.top))
    problems = shield_problems(layout)
    assert any("spans x" in problem for problem in problems), problems


def test_split_shield_is_found(built):
    layout = read(built)
    shapes, box = without_shield(layout)
    middle = box.center().x
    shapes.insert(db.Box(box.left, box.bottom, middle - 500, box.top))
    shapes.insert(db.Box(middle + 500, box.bottom, box.right, box.top))
    problems = shield_problems(layout)
    assert any("2 pieces" in problem for problem in problems), problems


def test_shield_inside_a_ring_is_found(built):
    layout = read(built)
    shapes, box = without_shield(layout)
    lower, upper, _ = gap_band(ring_boxes(layout))
    shapes.insert(db.Box(box.left, box.bottom, box.right, upper.bottom + 10))
    problems = shield_problems(layout)
    assert any("reaches into a ring" in problem for problem in problems), problems


def test_floating_shield_is_found(built):
    layout = read(built)
    _, box = without_shield(layout)
    layout.cell("vernier_core").shapes(layout.layer(*SHIELD)).insert(box)
    vias = layout.cell("vernier_core").shapes(layout.layer(*VIAS[("metal1", "metal2")]))
    for shape in [shape for shape in vias.each() if shape.bbox().overlaps(box)]:
        vias.erase(shape)
    problems = shield_problems(layout)
    assert any("does not reach" in problem for problem in problems), problems


# Cover over the starved nodes

def delay_cell_boxes(layout):
    """Boxes of the delay cells in the top cell, slow ring first, in the order placed."""
    boxes = []
    for ring in ("vdl_ring_s", "vdl_ring_f"):
        for placed in layout.cell("vernier_core").each_inst():
            if placed.cell.name == ring:
                cells = [inner for inner in placed.cell.each_inst() if inner.cell.name.startswith("vdl_cell_")]
                cells.sort(key=lambda inner: inner.bbox().left)
                boxes += [inner.bbox().transformed(placed.trans) for inner in cells]
    return boxes


def flat_netlist(layout, name="vernier_core"):
    """The flattened cell's MOS devices and nets, through poly, diffusion and Metal1 to Metal4."""
    top = layout.cell(name)
    layout.flatten(top.cell_index(), -1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    front = {name: netlist.make_polygon_layer(layout.layer(*spec), name) for name, spec in FRONT.items()}
    rppd_body = netlist.make_polygon_layer(layout.layer(128, 0), "rppd_body")

    # Split the active into gates and diffusion, PMOS inside the NWell
    gate = front["activ"] & front["gatpoly"]
    diffusion = front["activ"] - front["gatpoly"]
    poly = front["gatpoly"] - rppd_body
    derived = {"pgate": gate & front["nwell"], "ngate": gate - front["nwell"],
               "pdiff": diffusion & front["nwell"], "ndiff": diffusion - front["nwell"], "poly": poly}
    for name, region in derived.items():
        netlist.register(region, name)
    for kind, side in (("PMOS", "p"), ("NMOS", "n")):
        netlist.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                {"SD": derived[side + "diff"], "G": derived[side + "gate"], "P": poly})

    # Connect the front end to the metal stack
    layers = {name: netlist.make_polygon_layer(layout.layer(*spec), name) for name, spec in METALS.items()}
    for name in ("poly", "pdiff", "ndiff"):
        netlist.connect(derived[name])
        netlist.connect(derived[name], front["cont"])
    netlist.connect(front["cont"], layers["metal1"])
    for name, spec in LABELS.items():
        netlist.connect(layers[name])
        netlist.connect(layers[name], netlist.make_text_layer(layout.layer(*spec), name + "_label"))
    for (lower, upper), spec in VIAS.items():
        cut = netlist.make_polygon_layer(layout.layer(*spec), f"via_{lower}")
        netlist.connect(layers[lower], cut)
        netlist.connect(cut, layers[upper])
    netlist.extract_netlist()
    return netlist, layers


def starved_nodes(netlist):
    """Nets that gate both a NMOS and a PMOS with source and drain tied, as the load capacitors of a cell do."""
    circuit = netlist.netlist().circuit_by_name("vernier_core")
    gated = {"NMOS": set(), "PMOS": set()}
    for device in circuit.each_device():
        terminal = {name: device.net_for_terminal(device.device_class().terminal_id(name)) for name in "SDG"}
        if None not in terminal.values() and terminal["S"].cluster_id == terminal["D"].cluster_id:
            gated[device.device_class().name].add(terminal["G"].cluster_id)
    return circuit, [circuit.net_by_cluster_id(cluster) for cluster in sorted(gated["NMOS"] & gated["PMOS"])]


def cover_problems(layout, cells):
    """Starved nodes whose Metal1 to Metal3 does not lie wholly under Metal4 on vssa."""
    netlist, layers = flat_netlist(layout)
    circuit, nodes = starved_nodes(netlist)
    problems = []
    if len(nodes) != 2 * cells:
        problems.append(f"found {len(nodes)} starved nodes, not {2 * cells}")
    ground = circuit.net_by_name("vssa")
    if ground is None:
        return problems + ["no net is labelled vssa"]
    cover = netlist.shapes_of_net(ground, layers["metal4"], True)
    metal4 = layers["metal4"]
    for net in nodes:
        wiring = db.Region()
        for name in WIRING:
            wiring += netlist.shapes_of_net(net, layers[name], True)
        centre = wiring.bbox().center()
        where = f"x = {centre.x / 1000:.2f} um, y = {centre.y / 1000:.2f} um"
        if (wiring - metal4).is_empty() and not (wiring - cover).is_empty():
            problems.append(f"the starved node near {where} lies under Metal4 that is not on vssa")
        elif not (wiring - cover).is_empty():
            bare = (wiring - cover).area() / 1e6
            problems.append(f"the starved node near {where} has {bare:.3f} um2 of metal outside the cover")
    return problems


def test_starved_nodes_lie_under_the_cover(built):
    cells = ring_cells()
    print(f"checking the cover over {2 * cells} starved nodes")
    assert cover_problems(read(built), cells) == []


def planted(built, index, layer):
    """The built core, flattened, with the shapes of one layer removed from one delay cell."""
    layout = read(built)
    box = delay_cell_boxes(layout)[index]
    layout.flatten(layout.cell("vernier_core").cell_index(), -1, True)
    shapes = layout.cell("vernier_core").shapes(layout.layer(*layer))
    doomed = [shape for shape in shapes.each() if box.contains(shape.bbox().center())]
    assert doomed, f"no shape on {layer} in delay cell {index}"
    for shape in doomed:
        shapes.erase(shape)
    return layout, box


def located_in(problem, box):
    x, y = (float(value) for value in re.search(r"x = (\S+) um, y = (\S+) um", problem).groups())
    return box.contains(db.Point(round(x * 1000), round(y * 1000)))


def test_missing_cover_is_found(built):
    cells = ring_cells()
    layout, box = planted(built, cells + cells // 2, COVER)
    print(f"removed the cover of the fast ring's cell {cells // 2} at {box}")
    problems = cover_problems(layout, cells)
    assert len(problems) == 1 and "outside the cover" in problems[0], problems
    assert located_in(problems[0], box), problems


def test_floating_cover_is_found(built):
    cells = ring_cells()
    layout, box = planted(built, 1, VIAS[("metal3", "metal4")])
    print(f"cut the cover of the slow ring's cell 1 at {box} from vssa")
    problems = cover_problems(layout, cells)
    assert len(problems) == 1 and "not on vssa" in problems[0], problems
    assert located_in(problems[0], box), problems


# Ports and tap wires

def port_problems(layout, cells):
    """Ports without exactly one label on metal in the top cell, and labels that name no port."""
    expected = ports(cells)
    top = layout.cell("vernier_core")
    found = {}
    for name, spec in LABELS.items():
        for shape in top.shapes(layout.layer(*spec)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(name)
    problems = [f"port {port} has no label" for port in expected if port not in found]
    problems += [f"label {text} names no port" for text in found if text not in expected]
    problems += [f"port {text} has {len(layers)} labels" for text, layers in found.items() if len(layers) > 1]
    netlist, _ = connectivity(layout)
    named = {net.expanded_name() for circuit in netlist.netlist().each_circuit_top_down() for net in circuit.each_net()}
    problems += [f"label {port} lies on no metal" for port in expected if port in found and port not in named]
    return problems


def test_every_port_has_one_label_on_metal(built):
    cells = ring_cells()
    print(f"checking {len(ports(cells))} port labels for {cells} cells a ring")
    assert port_problems(read(built), cells) == []


def test_port_labels_follow_the_cell_count(tmp_path):
    sizing = edited_sizing(tmp_path, r"^cells = \d+$", "cells = 5")
    out = tmp_path / "vernier_core.gds"
    result = write_layout(out, sizing)
    assert result.returncode == 0, result.stderr
    layout = read(out)
    assert port_problems(layout, ring_cells(sizing)) == []
    problems = port_problems(layout, 8)
    print(f"five-cell core checked as eight cells: {problems}")
    assert "port tap_s5 has no label" in problems and "port tap_f7 has no label" in problems


def tap_wire_problems(layout, cells):
    """Taps whose Metal1 to Metal4 areas differ from those shared by most taps, or that have no net."""
    netlist, layers = connectivity(layout)
    circuit = next(netlist.netlist().each_circuit_top_down())
    problems = []
    groups = {}
    for port in ports(cells):
        if not port.startswith("tap_"):
            continue
        net = circuit.net_by_name(port)
        if net is None:
            problems.append(f"{port} has no net of its own")
            continue
        areas = tuple(netlist.shapes_of_net(net, layer, True).area() for layer in layers.values())
        groups.setdefault(areas, []).append(port)
    if len(groups) <= 1:
        return problems

    # Judge every tap against the areas that most taps share
    ranked = sorted(groups.items(), key=lambda group: len(group[1]), reverse=True)
    usual, alike = ranked[0]
    if len(alike) == len(ranked[1][1]):
        return problems + [f"no tap wire is shared by most taps: {', '.join(map(str, groups.values()))}"]
    for areas, odd in ranked[1:]:
        changes = ", ".join(f"{name} {area} nm2 against {normal} nm2"
                            for name, area, normal in zip(layers, areas, usual) if area != normal)
        problems += [f"{port} has {changes} on {len(alike)} other taps" for port in odd]
    return problems


def test_tap_wires_are_alike(built):
    cells = ring_cells()
    print(f"comparing the {2 * cells} tap wires")
    assert tap_wire_problems(read(built), cells) == []


def tap_wire(layout, port):
    """The Metal2 column under a tap's label, and the label's position."""
    top = layout.cell("vernier_core")
    labels = [shape.text for shape in top.shapes(layout.layer(*LABELS["metal2"])).each()
              if shape.is_text() and shape.text.string == port]
    assert len(labels) == 1, port
    point = labels[0].trans.disp
    netlist, layers = connectivity(layout)
    wire = [piece.bbox() for piece in netlist.shapes_of_net(netlist.netlist().top_circuit().net_by_name(port),
                                                            layers["metal2"], True).each()
            if piece.bbox().contains(point) and piece.bbox().height() > piece.bbox().width()]
    assert len(wire) == 1, (port, wire)
    return wire[0], point


def planted_tap(built, port, change):
    """The built core, flattened, with one tap wire lengthened by 300 nm or shortened by 50 nm at its outer end."""
    layout = read(built)
    wire, label = tap_wire(layout, port)
    layout.flatten(layout.cell("vernier_core").cell_index(), -1, True)
    shapes = layout.cell("vernier_core").shapes(layout.layer(*METALS["metal2"]))

    # The label sits 100 nm from the outer end, so a cut of 50 nm keeps it on metal
    outward = 1 if label.y > wire.center().y else -1
    end = wire.top if outward > 0 else wire.bottom
    if change == "stub":
        shapes.insert(db.Box(wire.left, end - outward * 10, wire.right, end + outward * 300))
    else:
        cut = db.Region(db.Box(wire.left, end - outward * 50, wire.right, end))
        touched = [shape for shape in shapes.each() if shape.bbox().overlaps(cut.bbox())]
        assert touched, port
        kept = db.Region([shape.polygon for shape in touched]) - cut
        for shape in touched:
            shapes.erase(shape)
        shapes.insert(kept)
    return layout


@pytest.mark.parametrize("port, change", [
    ("tap_f3", "stub"), ("tap_s5", "stub"), ("tap_s2", "cut"), ("tap_f6", "cut"),
])
def test_unequal_tap_wire_is_found(built, port, change):
    print(f"{'lengthening' if change == 'stub' else 'shortening'} the wire of {port}")
    problems = tap_wire_problems(planted_tap(built, port, change), ring_cells())
    print(problems)
    assert len(problems) == 1 and problems[0].startswith(f"{port} has metal2 "), problems


def test_tap_without_label_is_found(built):
    layout = read(built)
    texts = layout.cell("vernier_core").shapes(layout.layer(*LABELS["metal2"]))
    doomed = [shape for shape in texts.each() if shape.is_text() and shape.text.string == "tap_f3"]
    assert len(doomed) == 1
    texts.erase(doomed[0])
    problems = tap_wire_problems(layout, ring_cells())
    print(problems)
    assert problems == ["tap_f3 has no net of its own"]


def test_tap_wires_split_in_two_kinds_are_found(built):
    layout = planted_tap(built, "tap_s0", "stub")
    shapes = layout.cell("vernier_core").shapes(layout.layer(*METALS["metal2"]))
    for index in range(1, 8):
        wire, _ = tap_wire(layout, f"tap_s{index}")
        shapes.insert(db.Box(wire.left, wire.top - 10, wire.right, wire.top + 300))
    problems = tap_wire_problems(layout, ring_cells())
    print(problems)
    assert len(problems) == 1 and problems[0].startswith("no tap wire is shared by most taps"), problems


# Earlier sizing

# The long-channel sizing of the first layout release, as changes to the current file
EARLIER = {
    "cell.inv_p": (1.0, 0.13, 1), "cell.cap_n": (4.0, 2.0, 2), "cell.cap_p": (4.0, 2.0, 2),
    "cell.rest_p": (1.0, 0.13, 1),
    "slow.starve_n": (20.0, 2.0, 4), "slow.starve_p": (10.0, 2.0, 2),
    "fast.starve_n": (20.43, 2.0, 4), "fast.starve_p": (10.215, 2.0, 2),
    "bias.diode_n": (4.0, 2.0, 2), "bias.mult_n": (16.0, 2.0, 8), "bias.mirror_p": (8.0, 2.0, 4),
    "bias.out_p": (8.0, 2.0, 4), "bias.res": (1.0, 10.0, None), "bias.startup_pull": (0.3, 10.0, 1),
    "bias.startup_sense": (1.0, 0.5, 1), "bias.startup_kick": (1.0, 0.5, 1),
    "bias.decap_n": (10.0, 5.0, 2), "bias.decap_p": (10.0, 5.0, 2),
}


def resized(tmp_path, changes):
    """The current sizing file with some entries replaced, each given as (w, l, nf), nf None for the resistor."""
    text = SIZING.read_text()
    for key, (w, l, nf) in changes.items():
        section, name = key.split(".")
        table = re.search(rf"^\[{section}\]\n.*?(?=^\[|\Z)", text, re.M | re.S)
        entry = f"{name} = {{ w = {w}, l = {l}" + (f", nf = {nf} }}" if nf else " }")
        new_table, count = re.subn(rf"^{name} = .*$", entry, table.group(0), flags=re.M)
        assert count == 1, key
        text = text[:table.start()] + new_table + text[table.end():]
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def test_earlier_sizing_still_draws(tmp_path):
    sizing = resized(tmp_path, EARLIER)
    assert load(sizing)["slow"]["starve_p"] == {"w": 10.0, "l": 2.0, "nf": 2}
    out = tmp_path / "vernier_core.gds"
    result = write_layout(out, sizing)
    assert result.returncode == 0, result.stderr
    cells = ring_cells(sizing)
    print("checking shield, cover and ports of the core drawn from the earlier sizing")
    assert shield_problems(read(out)) == []
    assert cover_problems(read(out), cells) == []
    assert port_problems(read(out), cells) == []


# Two-row devices

def extracted(sheet):
    """Fingers of a drawn device as (W um, L um) pairs, and the nets on its gate and on its source and drain."""
    layout = sheet.layout
    netlist, _ = flat_netlist(layout, sheet.cell.name)
    circuit = netlist.netlist().circuit_by_name(sheet.cell.name)
    fingers, gates, channels = [], set(), set()
    for device in circuit.each_device():
        terminal = {name: device.net_for_terminal(device.device_class().terminal_id(name)) for name in "SDG"}
        fingers.append((round(device.parameter("W"), 4), round(device.parameter("L"), 4)))
        gates.add(terminal["G"].cluster_id)
        channels.add(frozenset({terminal["S"].cluster_id, terminal["D"].cluster_id}))
    return fingers, gates, channels


@pytest.mark.parametrize("kind, w, l, nf, tie", [
    ("p", 9.36, 0.3, 24, False),
    ("p", 9.365, 0.3, 24, False),
    ("p", 6.0, 0.3, 24, False),
    ("n", 4.1, 0.3, 8, False),
    ("n", 16.0, 2.0, 8, False),
    ("p", 2.0, 1.0, 4, True),
])
def test_folded_device_matches_one_row(kind, w, l, nf, tie):
    layout = db.Layout()
    layout.dbu = primitives.DBU
    one = extracted(primitives.mos(layout, kind, w, l, nf, tie=tie))
    two = extracted(primitives.mos(layout, kind, w, l, nf, tie=tie, rows=2))
    print(f"{kind}mos w = {w} l = {l} nf = {nf}: {len(two[0])} fingers, W = {sum(f[0] for f in two[0]):.3f} um")
    assert len(two[0]) == nf
    assert sum(finger[0] for finger in two[0]) == pytest.approx(w, abs=1e-6)
    assert {finger[1] for finger in two[0]} == {l}
    assert sorted(two[0]) == sorted(one[0])
    assert len(two[1]) == 1 and len(two[2]) == 1
    assert len(next(iter(two[2]))) == (1 if tie else 2)


def test_fold_rule_stops_at_the_row_height():
    layout = db.Layout()
    layout.dbu = primitives.DBU
    w, nf = 9.36, 24
    limit = 2 * primitives.active_height(w, nf) + primitives.FOLD_HEIGHT
    assert primitives.fold_fits(w, nf, limit)
    assert not primitives.fold_fits(w, nf, limit - 5)
    folded = primitives.mos(layout, "p", w, 0.3, nf, rows=2)
    print(f"folded height {folded.marks['extent'].height()} nm for a row of {limit} nm")
    assert folded.marks["extent"].top <= limit + primitives.GATE_BAR_REACH
    assert folded.marks["extent"].bottom == -primitives.SOURCE_BAR_REACH


@pytest.mark.parametrize("nf", [2, 6, 10])
def test_fold_needs_a_multiple_of_four_fingers(nf):
    assert not primitives.fold_fits(0.4 * nf, nf, 100000)
    with pytest.raises(primitives.LayoutError, match="do not fold"):
        primitives.mos(db.Layout(), "p", 0.4 * nf, 0.3, nf, rows=2)


# Bias risers

RING_TRACKS = {"vbn": 1000, "vbp": 5800, "enable": 4840}


def risers(vbn, vbp):
    return writer.plan_risers({"vbn": vbn, "vbp": vbp}, 0, RING_TRACKS, lambda y: -2000 - y, 0, 3600)


@pytest.mark.parametrize("vbn, vbp, near", [
    (3000, 8000, "vbp"),
    (5800, 8000, "vbn"),
    (5390, 8000, "vbp"),
    (5395, 8000, "vbn"),
])
def test_risers_keep_the_bias_lines_apart(vbn, vbp, near):
    found = risers(vbn, vbp)
    print(f"bias lines leave at vbn {vbn}, vbp {vbp}: nearest riser {min(found, key=lambda net: found[net][0])}")
    assert found[near][0] == 700


def test_risers_refuse_crossed_bias_lines():
    with pytest.raises(primitives.LayoutError, match="clash"):
        risers(5800, 1000)


# Faulty sizing files

def edited_sizing(tmp_path, old, new):
    text = SIZING.read_text()
    assert re.search(old, text, re.M), old
    path = tmp_path / "sizing.toml"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def assert_refused(tmp_path, sizing, key):
    out = tmp_path / "out" / "vernier_core.gds"
    result = write_layout(out, sizing)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert str(sizing) in result.stderr
    assert key in result.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir())


def test_missing_sizing_file_is_refused(tmp_path):
    assert_refused(tmp_path, tmp_path / "absent.toml", "not found")


def test_missing_key_is_refused(tmp_path):
    sizing = edited_sizing(tmp_path, r"^rest_n = .*\n", "")
    assert_refused(tmp_path, sizing, "cell.rest_n")


def test_garbled_value_is_refused(tmp_path):
    sizing = edited_sizing(tmp_path, r"^(\[fast\]\nstarve_n = \{ w = )[0-9.]+", r'\g<1>"20.4x"')
    assert_refused(tmp_path, sizing, "fast.starve_n.w")
