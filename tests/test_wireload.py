import pytest

from tools.wireload import add_wire_load, junction_areas

CELL = """.subckt cell in out vdd vss
N1 mid in vss vss nmos_lvt l=20n nfin=4
R1 vdd mid {1k*rfac}
X1 mid out vdd vss stage
.ends
"""


def test_every_internal_net_gets_one_load():
    text = add_wire_load(CELL)
    loads = [line for line in text.splitlines() if line.startswith("Cwire_")]
    assert loads == ["Cwire_mid mid 0 {wire_c}"]


def test_ports_and_supplies_get_none():
    text = add_wire_load(CELL)
    for net in ("in", "out", "vdd", "vss"):
        assert f"Cwire_{net} " not in text


def test_junction_areas_scale_with_fins():
    one = junction_areas("N1 d g s b nmos_lvt l=20n nfin=1")
    four = junction_areas("N1 d g s b nmos_lvt l=20n nfin=4")
    area = lambda line: float(line.split("asej=")[1].split()[0])
    assert area(four) == pytest.approx(4 * area(one))
    assert area(one) == pytest.approx(27e-9 * 34e-9)


def test_given_areas_are_kept():
    line = "N1 d g s b nmos_lvt l=20n nfin=2 asej=1e-15"
    assert junction_areas(line) == line


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError):
        add_wire_load(".subckt cell a b\nR1 a b 1k\n")


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        add_wire_load(".subckt cell a b\nQ1 a b c npn\n.ends\n")
