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
