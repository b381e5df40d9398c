"""Structural rules of the core netlist: equal tap loads, shared bias, no instance multipliers."""

from collections import Counter

from .spice_netlist import read

RINGS = {"s": "xring_s", "f": "xring_f"}


class StructureError(Exception):
    """A netlist that breaks a structural rule of the core."""


def _size(device):
    params = device.params
    return (device.model, params.get("w"), params.get("l"), params.get("ng"), params.get("m"))


def _number(value, unit=""):
    if isinstance(value, float):
        return f"{value * 1e6:g}u" if unit == "u" else f"{value:g}"
    return str(value)


def _describe(signature):
    return ", ".join(f"{model} w={_number(w, 'u')} l={_number(l, 'u')} ng={_number(ng)} m={_number(m)}"
                     for model, w, l, ng, m in signature)


def _difference(signature, reference):
    extra = list((Counter(signature) - Counter(reference)).elements())
    lacking = list((Counter(reference) - Counter(signature)).elements())
    if extra and lacking:
        return f"with {_describe(extra)} in place of {_describe(lacking)}"
    if extra:
        return f"with extra {_describe(extra)}"
    return f"without {_describe(lacking)}"


def _leaf(device):
    # xschem writes kit devices as subcircuit calls, so their names gain an X
    name = device.path.rsplit(".", 1)[-1]
    return name[1:] if name.startswith("X") else name


def tap_loads(devices, cells):
    """Problems with the loads of the ring nodes; an empty list means every tap is alike."""
    problems = []
    gates = {}
    for device in devices:
        gates.setdefault(device.pins.get("g"), []).append(device)

    signatures = {}
    buffers = {}
    for ring, prefix in RINGS.items():
        for index in range(cells):
            node = f"{prefix}.n{index}"
            loads = gates.get(node, [])
            own = f"{prefix}.xc{index}."
            buffer = sorted(_leaf(d) for d in loads if d.path.startswith(own))
            if buffer != ["MNB1", "MPB1"]:
                problems.append(f"{node}: drives {buffer or 'no'} tap buffer devices of its own cell, "
                                "not exactly one buffer (MNB1, MPB1)")
            if index < cells - 1:
                reader = f"{prefix}.xc{index + 1}."
                expected_readers = ["MNI", "MPI"]
            else:
                reader = f"{prefix}."
                expected_readers = ["MNC", "MPC"]
            readers = sorted(_leaf(d) for d in loads
                             if d.path.startswith(reader) and not d.path.startswith(own)
                             and _leaf(d) in expected_readers)
            if readers != expected_readers:
                problems.append(f"{node}: next-stage input is {readers}, expected {expected_readers}")
            others = [d.path for d in loads if _leaf(d) not in ("MNB1", "MPB1") and _leaf(d) not in expected_readers]
            if others:
                problems.append(f"{node}: extra gate loads {others}")
            # sort by text so that an unread size (a string) cannot break the sort
            signatures[node] = sorted((_size(d) for d in loads), key=repr)
            buffers[node] = sorted((_size(d) for d in devices
                                    if d.path.startswith(own) and _leaf(d) in ("MNB1", "MPB1", "MNB2", "MPB2")),
                                   key=repr)

    # compare against the most common signature, the first node's on a tie
    for table, what in ((signatures, "gate load"), (buffers, "tap buffer")):
        groups = {}
        for node, signature in table.items():
            groups.setdefault(repr(signature), []).append(node)
        sizes = sorted((len(nodes) for nodes in groups.values()), reverse=True)
        common = max(groups.values(), key=len, default=[])
        if len(sizes) > 1 and sizes[0] == sizes[1]:
            problems.append(f"{what}: no common value, {sizes[0]} nodes against {sizes[1]}, "
                            f"so either side can be the odd one; compared with {common[0]}")
        for node, signature in table.items():
            if node not in common:
                problems.append(f"{node}: {what} differs from {common[0]}, "
                                + _difference(signature, table[common[0]]))

    for ring, prefix in RINGS.items():
        for index in range(cells):
            port = f"tap_{ring}{index}"
            readers = [d.path for d in gates.get(port, [])]
            if readers:
                problems.append(f"{port}: read inside the core by {readers}")
            drivers = sorted(_leaf(d) for d in devices
                             if port in (d.pins.get("d"), d.pins.get("s")) and _leaf(d) not in ("MCN", "MCP"))
            if drivers != ["MNB2", "MPB2"]:
                problems.append(f"{port}: driven by {drivers}, expected one tap buffer (MNB2, MPB2)")
    return problems


def shared_bias(devices, cells=8):
    """Problems with the bias of the starving devices; empty when both rings share vbn and vbp."""
    problems = []
    starving = {"MNS": "vbn", "MPS": "vbp"}
    seen = {(ring, leaf): 0 for ring in RINGS for leaf in starving}
    for device in devices:
        leaf = _leaf(device)
        if leaf in starving:
            ring = device.path.split(".", 1)[0].removeprefix("xring_")
            if ring not in RINGS:
                problems.append(f"{device.path}: starving device outside a ring")
                continue
            seen[ring, leaf] += 1
            if device.pins["g"] != starving[leaf]:
                problems.append(f"{device.path}: gate on {device.pins['g']}, not the shared {starving[leaf]}")
    for (ring, leaf), count in seen.items():
        if count != cells:
            problems.append(f"ring {ring}: {count} starving devices {leaf}, expected one in each of {cells} cells")
    diode = {"vbn": "MN1", "vbp": "MP3"}
    for net, leaf in diode.items():
        found = [d for d in devices if d.path.startswith("xbias.") and d.path.count(".") == 1 and _leaf(d) == leaf]
        if not found or found[0].pins["d"] != net or found[0].pins["g"] != net:
            problems.append(f"{net}: not set by the bias generator's diode {leaf}")
    return problems


def instance_multipliers(devices):
    """Problems with own subcircuit instances whose m is not 1; the layout draws every instance once."""
    found = {}
    for device in devices:
        for path, m in device.instance_m:
            found.setdefault(path, m)
    return [f"{path}: m={m:g} on an instance of an own subcircuit, expected 1"
            for path, m in sorted(found.items())]


def check(path, cells=8, top="vernier_core"):
    ports, devices = read(path, top)
    problems = tap_loads(devices, cells) + shared_bias(devices, cells) + instance_multipliers(devices)
    if problems:
        raise StructureError(f"{path}:\n  " + "\n  ".join(problems))
    return devices
