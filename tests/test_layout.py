import pytest

db = pytest.importorskip("klayout.db")

from tests import drawn  # noqa: E402

PORTS = {"inp", "inn", "cmpclk", "ib", "out", "vdd", "vss"}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.build(tmp_path_factory, "comparator")


region = drawn.region


def test_every_port_labelled_once_on_its_metal(layout):
    assert sorted(drawn.ports_on_their_metal(layout, METALS)) == sorted(PORTS)


def test_loads_are_straight_equal_segments(layout):
    bodies = [poly.bbox() for poly in region(layout, (66, 13)).each()]
    assert len(bodies) == 14  # 6 a side and 2 dummies
    for body in bodies:
        assert (body.width(), body.height()) == (1410, 54000)


def test_lvt_gates_are_the_input_pair_alone(layout):
    gates = region(layout, (66, 20)) & region(layout, (65, 20)) & region(layout, (125, 44))
    heights = sorted(g.bbox().height() for g in gates.each())
    assert heights == [9000] * 18  # 16 pair fingers and 2 dummies
