import pytest

from avelo_vernier import spice_netlist, structure

EXTRA_LOAD = "XMextra vssa n3 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1"


def with_line(text, subckt, line):
    marker = f".subckt {subckt} "
    head, tail = text.split(marker, 1)
    first, rest = tail.split("\n", 1)
    return head + marker + first + "\n" + line + "\n" + rest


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
