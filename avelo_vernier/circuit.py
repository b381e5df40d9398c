"""Device-level circuit of the converter analog core, built from a sizing file."""

from dataclasses import dataclass, field

TOP = "vernier_core"
CELLS = {"s": "vdl_cell_s", "f": "vdl_cell_f"}
RINGS = {"s": "vdl_ring_s", "f": "vdl_ring_f"}
BIAS = "vdl_bias"

CELL_PORTS = ["in", "g", "out", "tap", "vbn", "vbp", "vdda", "vssa"]
BIAS_PORTS = ["vbn", "vbp", "vdda", "vssa"]


def ring_ports(cells):
    return ["launch", "enable"] + [f"tap{i}" for i in range(cells)] + ["vbn", "vbp", "vdda", "vssa"]


def top_ports(cells):
    return (["start", "stop", "enable"]
            + [f"tap_s{i}" for i in range(cells)]
            + [f"tap_f{i}" for i in range(cells)]
            + ["vdda", "vssa"])


@dataclass
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    size: dict
    key: str


@dataclass
class Res:
    name: str
    p: str
    m: str
    body: str
    size: dict
    key: str


@dataclass
class Inst:
    name: str
    cell: str
    nets: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _n(name, d, g, s, size, key):
    return Mos(name, "sg13_lv_nmos", d, g, s, "vssa", size, key)


def _p(name, d, g, s, size, key):
    return Mos(name, "sg13_lv_pmos", d, g, s, "vdda", size, key)


def delay_cell(sizes, ring):
    cell = sizes["cell"]
    starve = sizes["slow" if ring == "s" else "fast"]
    section = "slow" if ring == "s" else "fast"
    sub = Subckt(CELLS[ring], list(CELL_PORTS))
    sub.devices = [
        _p("MPS", "ps", "vbp", "vdda", starve["starve_p"], f"{section}.starve_p"),
        _p("MPI", "sn", "in", "ps", cell["inv_p"], "cell.inv_p"),
        _p("MPG", "sn", "g", "ps", cell["gate_p"], "cell.gate_p"),
        _n("MNI", "sn", "in", "nm", cell["inv_n"], "cell.inv_n"),
        _n("MNG", "nm", "g", "ns", cell["gate_n"], "cell.gate_n"),
        _n("MNS", "ns", "vbn", "vssa", starve["starve_n"], f"{section}.starve_n"),
        _n("MCN", "vssa", "sn", "vssa", cell["cap_n"], "cell.cap_n"),
        _p("MCP", "vdda", "sn", "vdda", cell["cap_p"], "cell.cap_p"),
        _n("MNR", "out", "sn", "vssa", cell["rest_n"], "cell.rest_n"),
        _p("MPR", "out", "sn", "vdda", cell["rest_p"], "cell.rest_p"),
        _n("MNB1", "tb", "out", "vssa", cell["buf1_n"], "cell.buf1_n"),
        _p("MPB1", "tb", "out", "vdda", cell["buf1_p"], "cell.buf1_p"),
        _n("MNB2", "tap", "tb", "vssa", cell["buf2_n"], "cell.buf2_n"),
        _p("MPB2", "tap", "tb", "vdda", cell["buf2_p"], "cell.buf2_p"),
    ]
    return sub


def ring(sizes, which):
    cells = sizes["ring"]["cells"]
    logic = sizes["ring_logic"]
    cell = sizes["cell"]
    sub = Subckt(RINGS[which], ring_ports(cells))

    # launch gate: g0 = launch AND enable
    sub.devices = [
        _n("MNA1", "na", "launch", "nx", logic["nand_n"], "ring_logic.nand_n"),
        _n("MNA2", "nx", "enable", "vssa", logic["nand_n"], "ring_logic.nand_n"),
        _p("MPA1", "na", "launch", "vdda", logic["nand_p"], "ring_logic.nand_p"),
        _p("MPA2", "na", "enable", "vdda", logic["nand_p"], "ring_logic.nand_p"),
        _n("MNA3", "g0", "na", "vssa", logic["and_inv_n"], "ring_logic.and_inv_n"),
        _p("MPA3", "g0", "na", "vdda", logic["and_inv_p"], "ring_logic.and_inv_p"),
    ]

    # closing inversion, loaded like a cell input
    last = f"n{cells - 1}"
    sub.devices += [
        _n("MNC", "nc", last, "vssa", cell["inv_n"], "cell.inv_n"),
        _p("MPC", "nc", last, "vdda", cell["inv_p"], "cell.inv_p"),
    ]

    for index in range(cells):
        source = "nc" if index == 0 else f"n{index - 1}"
        gate = "g0" if index == 0 else "enable"
        nets = [source, gate, f"n{index}", f"tap{index}", "vbn", "vbp", "vdda", "vssa"]
        sub.instances.append(Inst(f"xc{index}", CELLS[which], nets))
    return sub


def bias(sizes):
    size = sizes["bias"]
    sub = Subckt(BIAS, list(BIAS_PORTS))
    sub.devices = [
        _n("MN1", "vbn", "vbn", "vssa", size["diode_n"], "bias.diode_n"),
        _n("MN2", "vbp", "vbn", "nr", size["mult_n"], "bias.mult_n"),
        _p("MP3", "vbp", "vbp", "vdda", size["mirror_p"], "bias.mirror_p"),
        _p("MP4", "vbn", "vbp", "vdda", size["out_p"], "bias.out_p"),
        Res("R1", "nr", "vssa", "vssa", size["res"], "bias.res"),
        _p("MPU", "su", "vssa", "vdda", size["startup_pull"], "bias.startup_pull"),
        _n("MNU", "su", "vbn", "vssa", size["startup_sense"], "bias.startup_sense"),
        _n("MNK", "vbp", "su", "vssa", size["startup_kick"], "bias.startup_kick"),
        _n("MCBN", "vssa", "vbn", "vssa", size["decap_n"], "bias.decap_n"),
        _p("MCBP", "vdda", "vbp", "vdda", size["decap_p"], "bias.decap_p"),
    ]
    return sub


def top(sizes):
    cells = sizes["ring"]["cells"]
    sub = Subckt(TOP, top_ports(cells))
    taps_s = [f"tap_s{i}" for i in range(cells)]
    taps_f = [f"tap_f{i}" for i in range(cells)]
    supplies = ["vbn", "vbp", "vdda", "vssa"]
    sub.instances = [
        Inst("xbias", BIAS, list(BIAS_PORTS)),
        Inst("xring_s", RINGS["s"], ["start", "enable"] + taps_s + supplies),
        Inst("xring_f", RINGS["f"], ["stop", "enable"] + taps_f + supplies),
    ]
    return sub


def core(sizes):
    """Every subcircuit of the core, leaves first."""
    return [delay_cell(sizes, "s"), delay_cell(sizes, "f"), ring(sizes, "s"),
            ring(sizes, "f"), bias(sizes), top(sizes)]


# Shared-current core

SHARED_CELL = "vdl_cell"
SHARED_CELL_PORTS = ["in", "tap", "tn", "db", "enable", "vdda", "vssa"]
SHARED_BIAS_PORTS = ["vbn", "vbp", "vcn", "vdda", "vssa"]


def shared_ring_ports(cells):
    return ["launch", "enable"] + [f"tap{i}" for i in range(cells)] + ["vbn", "vcn", "vdda", "vssa"]


def _makers(sizes, section):
    """NMOS and PMOS builders that take their sizes from one section of the sizing."""
    entries = sizes[section]

    def n(name, d, g, s, key):
        return _n(name, d, g, s, entries[key], f"{section}.{key}")

    def p(name, d, g, s, key):
        return _p(name, d, g, s, entries[key], f"{section}.{key}")
    return n, p


def shared_cell(sizes):
    """One cell of either ring; the rings differ only in their starving device."""
    n, p = _makers(sizes, "cell")
    sub = Subckt(SHARED_CELL, list(SHARED_CELL_PORTS))
    sub.devices = [
        # exclusive OR of the input and a late copy of the tap, and its buffers
        n("MNX1", "ax", "in", "tapc", "xor_n"), p("MPX1", "ax", "inb", "tapc", "xor_p"),
        n("MNX2", "ax", "inb", "tapd", "xor_n"), p("MPX2", "ax", "in", "tapd", "xor_p"),
        n("MNC1", "tapc", "tap", "vssa", "inv_n"), p("MPC1", "tapc", "tap", "vdda", "inv_p"),
        n("MNC2", "tapd", "tapc", "vssa", "inv_n"), p("MPC2", "tapd", "tapc", "vdda", "inv_p"),
        n("MNA1", "axb", "ax", "vssa", "inv_n"), p("MPA1", "axb", "ax", "vdda", "inv_p"),
        n("MNA2", "act", "axb", "vssa", "act_n"), p("MPA2", "act", "axb", "vdda", "act_p"),
        n("MNV", "inb", "in", "vssa", "inv_n"), p("MPV", "inb", "in", "vdda", "inv_p"),
        # steering, bridge and precharge
        n("MNI2", "sn", "dnb", "a", "switch_n"), n("MNI1", "a", "act", "tn", "switch_n"),
        n("MNBR", "a", "dn2", "db", "bridge_n"), p("MPP", "sn", "ax", "vdda", "precharge_p"),
        # sensing PMOS, its reset and the load capacitor of sn
        p("MPR", "dn", "sn", "vdda", "sense_p"), n("MNZ", "dn", "axb", "vssa", "reset_n"),
        n("MCS", "vssa", "sn", "vssa", "cap_n"),
        n("MND", "dnb", "dn", "vssa", "clock_n"), p("MPD", "dnb", "dn", "vdda", "clock_p"),
        n("MNE", "dn2", "dnb", "vssa", "clock_n"), p("MPE2", "dn2", "dnb", "vdda", "clock_p"),
        # latch with its keeper, the enable hold and the tap inverter
        n("MNL1", "tapb", "in", "l1", "latch_n"), n("MNL2", "l1", "dn2", "vssa", "latch_n"),
        p("MPL1", "tapb", "in", "l2", "latch_p"), p("MPL2", "l2", "dnb", "vdda", "latch_p"),
        n("MNK1", "tapb", "tap", "k1", "keeper_n"), n("MNK2", "k1", "dnb", "vssa", "keeper_n"),
        p("MPK1", "tapb", "tap", "k2", "keeper_p"), p("MPK2", "k2", "dn2", "vdda", "keeper_p"),
        p("MPE", "tapb", "enable", "vdda", "enable_p"),
        n("MNB", "tap", "tapb", "vssa", "tap_n"), p("MPB", "tap", "tapb", "vdda", "tap_p"),
    ]
    return sub


def shared_ring(sizes, which):
    cells = sizes["ring"]["cells"]
    logic = sizes["ring_logic"]
    section = "slow" if which == "s" else "fast"
    n, p = _makers(sizes, "ring_logic")
    sub = Subckt(RINGS[which], shared_ring_ports(cells))
    last = f"tap{cells - 1}"
    sub.devices = [
        # launch gate and closing NOR
        n("MNA1", "na", "launch", "nx", "nand_n"), n("MNA2", "nx", "enable", "vssa", "nand_n"),
        p("MPA1", "na", "launch", "vdda", "nand_p"), p("MPA2", "na", "enable", "vdda", "nand_p"),
        n("MNO1", "n0i", "na", "vssa", "nor_n"), n("MNO2", "n0i", last, "vssa", "nor_n"),
        p("MPO1", "n0i", last, "po", "nor_p"), p("MPO2", "po", "na", "vdda", "nor_p"),
        # the ring's own filters on vbn and vcn
        Res("RB", "vbn", "vbnr", "vssa", logic["filter_vbn"], "ring_logic.filter_vbn"),
        Res("RC", "vcn", "vcnr", "vssa", logic["filter_vcn"], "ring_logic.filter_vcn"),
        n("MCC", "vssa", "vcnr", "vssa", "filter_cap_n"),
        # the ring's starving current, its cascode and the dump to vdda while the ring is held
        _n("MNS", "ns", "vbnr", "vssa", sizes[section]["starve_n"], f"{section}.starve_n"),
        n("MNK", "tn", "vcnr", "ns", "cascode_n"), n("MND", "vdda", "na", "tn", "dump_n"),
        # bridge node with its bleed and decoupling
        p("MNDD", "db", "db", "vdda", "bridge_p"), n("MBL", "db", "vbnr", "vssa", "bleed_n"),
        n("MCD", "vssa", "db", "vssa", "bridge_cap_n"),
    ]
    for index in range(cells):
        source = "n0i" if index == 0 else f"tap{index - 1}"
        nets = [source, f"tap{index}", "tn", "db", "enable", "vdda", "vssa"]
        sub.instances.append(Inst(f"xc{index}", SHARED_CELL, nets))
    return sub


def shared_bias(sizes):
    size = sizes["bias"]
    n, p = _makers(sizes, "bias")
    sub = Subckt(BIAS, list(SHARED_BIAS_PORTS))
    sub.devices = [
        n("MN1", "vbn", "vbn", "vssa", "diode_n"), n("MN2", "vbp", "vbn", "nr", "mult_n"),
        p("MP3", "vbp", "vbp", "vdda", "mirror_p"), p("MP4", "vbn", "vbp", "vdda", "out_p"),
        Res("R1", "nr", "vssa", "vssa", size["res"], "bias.res"),
        p("MPU", "su", "vssa", "vdda", "startup_pull"), n("MNU", "su", "vbn", "vssa", "startup_sense"),
        n("MNK", "vbp", "su", "vssa", "startup_kick"),
        p("MP5", "vcn", "vbp", "vdda", "cascode_p"), n("MNC", "vcn", "vcn", "vssa", "cascode_diode_n"),
    ]
    return sub


def shared_top(sizes):
    cells = sizes["ring"]["cells"]
    sub = Subckt(TOP, top_ports(cells))
    lines = ["vbn", "vcn", "vdda", "vssa"]
    sub.instances = [
        Inst("xbias", BIAS, list(SHARED_BIAS_PORTS)),
        Inst("xring_s", RINGS["s"], ["start", "enable"] + [f"tap_s{i}" for i in range(cells)] + lines),
        Inst("xring_f", RINGS["f"], ["stop", "enable"] + [f"tap_f{i}" for i in range(cells)] + lines),
    ]
    return sub


def shared_core(sizes):
    """Every subcircuit of the shared-current core, leaves first."""
    return [shared_cell(sizes), shared_ring(sizes, "s"), shared_ring(sizes, "f"), shared_bias(sizes),
            shared_top(sizes)]
