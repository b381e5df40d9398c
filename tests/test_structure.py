import re

import pytest

from avelo_vernier import spice_netlist, structure

EXTRA_LOAD = "XMextra vssa n3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"


def with_line(text, subckt, line):
    marker = f".subckt {subckt} "
    head, tail = text.split(marker, 1)
    first, rest = tail.split("\n", 1)
    return head + marker + first + "\n" + line + "\n" + rest


def before_ends(text, subckt, line):
    head, tail = text.split(f".subckt {subckt} ", 1)
    body, rest = tail.split("\n.ends", 1)
    return head + f".subckt {subckt} " + body + "\n" + line + "\n.ends" + rest


def in_subckt(text, subckt, old, new):
    head, tail = text.split(f".subckt {subckt} ", 1)
    body, rest = tail.split("\n.ends", 1)
    assert old in body, f"{old} not in {subckt}"
    return head + f".subckt {subckt} " + body.replace(old, new, 1) + "\n.ends" + rest


def with_m(text, subckt, name, m):
    head, tail = text.split(f".subckt {subckt} ", 1)
    body, rest = tail.split("\n.ends", 1)
    pattern = rf"^({re.escape(name)} .*) m=1$"
    assert re.search(pattern, body, flags=re.M), f"{name} with m=1 not in {subckt}"
    body = re.sub(pattern, rf"\1 m={m}", body, count=1, flags=re.M)
    return head + f".subckt {subckt} " + body + "\n.ends" + rest


def test_every_tap_drives_one_equal_buffer(core_netlist):
    print("checking the loads of all 16 ring nodes")
    ports, devices = spice_netlist.read(core_netlist, "vernier_core")
    assert structure.tap_loads(devices, 8) == []


def test_extra_load_on_one_stop_tap_is_found(core_netlist):
    text = with_line(core_netlist.read_text(), "vdl_ring_f", EXTRA_LOAD)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.tap_loads(devices, 8)
    print("\n".join(problems))
    assert any(p.startswith("xring_f.n3: extra gate loads") for p in problems)
    assert not any(p.startswith("xring_s.") for p in problems)


def test_both_rings_share_the_bias(core_netlist):
    ports, devices = spice_netlist.read(core_netlist, "vernier_core")
    assert structure.shared_bias(devices) == []


def test_separate_bias_for_one_ring_is_found(core_netlist):
    text = core_netlist.read_text()
    head, tail = text.split(".subckt vdl_cell_f ", 1)
    tail = tail.replace(" vbn vssa vssa sg13_lv_nmos", " vbn_f vssa vssa sg13_lv_nmos", 1)
    ports, devices = spice_netlist.flatten(head + ".subckt vdl_cell_f " + tail, "vernier_core")
    problems = structure.shared_bias(devices)
    print("\n".join(problems))
    assert len(problems) == 8 and all("xring_f." in p and "vbn_f" in p for p in problems)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(spice_netlist.NetlistFormatError):
        spice_netlist.read(tmp_path / "absent.spice", "vernier_core")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt vernier_core a b\nXM1 a b a a sg13_lv_nmos w=1u l=1u ng=1 m=1\n")
    with pytest.raises(spice_netlist.NetlistFormatError):
        spice_netlist.read(garbled, "vernier_core")
    unknown = tmp_path / "unknown.spice"
    unknown.write_text(".subckt vernier_core a b\nx1 a b nosuchcell\n.ends\n")
    with pytest.raises(spice_netlist.NetlistFormatError):
        spice_netlist.read(unknown, "vernier_core")


def test_committed_design_passes_every_rule(core_netlist):
    print("running every structural rule on the committed design")
    devices = structure.check(core_netlist)
    assert all(d.params["m"] == 1.0 and d.instance_m == () for d in devices)


def test_extra_load_on_the_first_start_tap_is_found(core_netlist):
    text = with_line(core_netlist.read_text(), "vdl_ring_s", EXTRA_LOAD.replace(" n3 ", " n0 "))
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.tap_loads(devices, 8)
    print("extra gate on xring_s.n0, the first node compared:\n" + "\n".join(problems))
    assert problems and all(p.startswith("xring_s.n0: ") for p in problems)


def test_doubled_stop_tap_buffer_is_found(core_netlist):
    text = with_m(core_netlist.read_text(), "vdl_cell_f", "XMNB1", 2)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.tap_loads(devices, 8)
    print("m=2 on XMNB1 of vdl_cell_f:\n" + "\n".join(problems))
    change = "with sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 in place of sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"
    for index in range(8):
        assert f"xring_f.n{index}: gate load differs from xring_s.n0, {change}" in problems
    assert not any(p.startswith("xring_s.") for p in problems)
    assert structure.instance_multipliers(devices) == []


def test_doubled_start_tap_buffer_is_found(core_netlist):
    text = with_m(core_netlist.read_text(), "vdl_cell_s", "XMPB1", 2)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.tap_loads(devices, 8)
    print("m=2 on XMPB1 of vdl_cell_s:\n" + "\n".join(problems))
    # eight nodes against eight, so the slow ring is the reference of every line
    assert problems[0] == ("gate load: no common value, 8 nodes against 8, "
                           "so either side can be the odd one; compared with xring_s.n0")
    gate_lines = [p for p in problems if p.startswith("xring_f.") and ": gate load " in p]
    assert len(gate_lines) == 8
    assert all(p.endswith("differs from xring_s.n0, with sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 "
                          "in place of sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2") for p in gate_lines)


def test_multiplied_cell_instance_is_refused(core_netlist, tmp_path):
    text = in_subckt(core_netlist.read_text(), "vdl_ring_f", " vdl_cell_f\nxc4 ", " vdl_cell_f m=4\nxc4 ")
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.instance_multipliers(devices)
    print("m=4 on xc3 of vdl_ring_f:\n" + "\n".join(problems))
    assert problems == ["xring_f.xc3: m=4 on an instance of an own subcircuit, expected 1"]
    buffer = next(d for d in devices if d.path == "xring_f.xc3.XMNB1")
    assert buffer.params["m"] == 4.0 and buffer.instance_m == (("xring_f.xc3", 4.0),)

    loads = structure.tap_loads(devices, 8)
    print("tap loads:\n" + "\n".join(loads))
    assert ("xring_f.n2: gate load differs from xring_s.n0, with sg13_lv_nmos w=1u l=0.13u ng=1 m=4, "
            "sg13_lv_pmos w=2u l=0.13u ng=1 m=4 in place of sg13_lv_nmos w=1u l=0.13u ng=1 m=1, "
            "sg13_lv_pmos w=2u l=0.13u ng=1 m=1") in loads
    assert ("xring_f.n3: gate load differs from xring_s.n0, with sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4, "
            "sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4 in place of sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1, "
            "sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1") in loads
    assert not any(p.startswith("xring_s.") for p in loads)

    path = tmp_path / "vernier_core.spice"
    path.write_text(text)
    with pytest.raises(structure.StructureError, match=r"xring_f\.xc3: m=4 "):
        structure.check(path)


def test_flatten_multiplies_through_the_hierarchy():
    print("m=2 on the outer instance and m=3 on a device")
    text = """.subckt top a vss
xouter a vss mid m=2
.ends
.subckt mid p vss
xinner p vss leaf m=1
.ends
.subckt leaf in vss
XM1 vss in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=3
XM2 vss in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends
"""
    ports, devices = spice_netlist.flatten(text, "top")
    found = {d.path: d for d in devices}
    assert found["xouter.xinner.XM1"].params["m"] == 6.0
    assert found["xouter.xinner.XM2"].params["m"] == 2.0
    assert all(d.instance_m == (("xouter", 2.0),) for d in devices)


@pytest.mark.parametrize("line", [
    "xouter a vss leaf m=abc",
    "xouter a vss leaf m=0",
    "xouter a vss leaf m=-2",
    "xouter a vss leaf m=2 m=1",
    "xouter a vss leaf w=1u",
    "XM0 vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=abc",
    "XM0 vss a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1e999",
])
def test_garbled_multiplier_fails(line):
    print(f"refusing {line}")
    text = f""".subckt top a vss
{line}
.ends
.subckt leaf in vss
XM1 vss in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""
    with pytest.raises(spice_netlist.NetlistFormatError):
        spice_netlist.flatten(text, "top")


STARVING_N = "XMNS ns vbn vssa vssa sg13_lv_nmos w=10u l=0.3u ng=4 m=1"
STARVING_P = "XMPS ps vbp vdda vdda sg13_lv_pmos w=9.36u l=0.3u ng=24 m=1"


@pytest.mark.parametrize("subckt, line, expected", [
    ("vdl_bias", STARVING_N, "xbias.XMNS: starving device outside a ring"),
    ("vernier_core", STARVING_P, "XMPS: starving device outside a ring"),
])
def test_starving_device_outside_a_ring_is_found(core_netlist, subckt, line, expected):
    text = before_ends(core_netlist.read_text(), subckt, line)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.shared_bias(devices)
    print(f"{line.split()[0]} inside {subckt}:\n" + "\n".join(problems))
    assert problems == [expected]


def test_missing_or_extra_starving_devices_are_found(core_netlist):
    text = in_subckt(core_netlist.read_text(), "vdl_cell_f", "\nXMNS ", "\n* XMNS ")
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.shared_bias(devices)
    print("no MNS in vdl_cell_f:\n" + "\n".join(problems))
    assert problems == ["ring f: 0 starving devices MNS, expected one in each of 8 cells"]

    text = before_ends(core_netlist.read_text(), "vdl_ring_s", STARVING_P)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.shared_bias(devices)
    print("a ninth MPS in vdl_ring_s:\n" + "\n".join(problems))
    assert problems == ["ring s: 9 starving devices MPS, expected one in each of 8 cells"]


@pytest.mark.parametrize("old, new, net, leaf", [
    ("XMN1 vbn vbn vssa", "XMN1 vbn vbp vssa", "vbn", "MN1"),
    ("XMN1 vbn vbn vssa", "XMN1 nd vbn vssa", "vbn", "MN1"),
    ("XMP3 vbp vbp vdda", "XMPX vbp vbp vdda", "vbp", "MP3"),
    ("XMP3 vbp vbp vdda", "XMP3 vbp vbn vdda", "vbp", "MP3"),
])
def test_broken_bias_diode_is_found(core_netlist, old, new, net, leaf):
    text = in_subckt(core_netlist.read_text(), "vdl_bias", old, new)
    ports, devices = spice_netlist.flatten(text, "vernier_core")
    problems = structure.shared_bias(devices)
    print(f"{old} -> {new}:\n" + "\n".join(problems))
    assert f"{net}: not set by the bias generator's diode {leaf}" in problems
