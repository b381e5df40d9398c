import pytest

from avelo_vernier import netlist

GOOD = """.subckt top a b
x1 a b leaf
.ends
.subckt leaf p q
XM1 p q p p sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_complete_netlist_passes():
    netlist.check(GOOD, "top", "good")


@pytest.mark.parametrize("text, word", [
    (GOOD.replace("x1 a b leaf", "*  x1 -  leaf  IS MISSING !!!!"), "IS MISSING"),
    (GOOD.replace(".subckt top a b", "**.subckt top a b"), "no .subckt top"),
    (GOOD.replace(".ends\n.subckt leaf", ".subckt leaf", 1), ".ends"),
    (GOOD.replace("x1 a b leaf", "x1 a b absent"), "absent"),
])
def test_incomplete_netlists_fail(text, word):
    with pytest.raises(netlist.NetlistError) as error:
        netlist.check(text, "top", "case")
    print(error.value)
    assert word in str(error.value)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.write(tmp_path / "absent.sch", tmp_path / "absent.spice")
    assert not (tmp_path / "absent.spice").exists()


def test_netlist_takes_the_symbols_of_its_own_folder(tmp_path):
    from avelo_vernier import schematic, sizing_file, spice_netlist
    from conftest import CASES

    case = CASES / "model_sizing_04.toml"
    expected = sizing_file.load(case)["cell"]["cap_n"]
    committed = sizing_file.load(sizing_file.DEFAULT)["cell"]["cap_n"]
    assert expected != committed
    schematic.write(case, tmp_path)
    path = netlist.write(tmp_path / "vernier_core.sch", tmp_path / "vernier_core.spice")
    ports, devices = spice_netlist.read(path, "vernier_core")
    caps = [d for d in devices if d.path.endswith(".XMCN")]
    print(f"{len(caps)} load capacitors, w={caps[0].params['w']}")
    assert len(caps) == 16
    assert all(abs(d.params["w"] - expected["w"] * 1e-6) < 1e-12 for d in caps)
