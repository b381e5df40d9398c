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
