import pytest

db = pytest.importorskip("klayout.db")

from tests import drawn  # noqa: E402

BOTS = ["bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "botd"]
INPUTS = ["b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "smp"]
PORTS = set(BOTS + INPUTS + ["vs", "vref", "vdd", "vss"])
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}
DIFF, POLY, LVTN, NWELL, PSDM = (65, 20), (66, 20), (125, 44), (64, 20), (94, 20)


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.build(tmp_path_factory, "cdac_sw")


region = drawn.region


def labels(layout):
    return drawn.labels(layout, METALS)


def test_every_port_labelled_once_on_its_metal(layout):
    assert sorted(drawn.ports_on_their_metal(layout, METALS)) == sorted(PORTS)


def test_outputs_on_the_upper_edge_inputs_on_the_lower(layout):
    found, edge = labels(layout), layout.top_cell().bbox()
    xs = [found[net][1].x for net in BOTS]
    assert xs == sorted(xs)
    assert all(found[net][1].y == edge.top - 200 for net in BOTS)
    assert all(found[net][1].y == edge.bottom + 200 for net in INPUTS)
    assert all(found[net][1].x == edge.left + 200 for net in ("vs", "vref", "vdd", "vss"))


def test_each_output_leaves_beside_its_transmission_gate(layout):
    """bot7 .. botd each within 3 um of its own slice's lvt pmos fingers"""
    found = labels(layout)
    pgates = region(layout, POLY) & region(layout, DIFF) & region(layout, LVTN) & region(layout, NWELL)
    groups = sorted(p.bbox() for p in pgates.merged().sized(2000).merged().each())
    groups = sorted(groups, key=lambda b: b.left)
    assert len(groups) == len(BOTS)
    for net, group in zip(BOTS, groups):
        assert abs(found[net][1].x - group.center().x) < 3000 + group.width() / 2, net


def test_lvt_gates_are_the_vs_switches_folded(layout):
    gates = region(layout, POLY) & region(layout, DIFF) & region(layout, LVTN)
    sizes = sorted((g.bbox().width(), g.bbox().height()) for g in gates.each())
    # vs pmos (l 0.35) of bits 7 .. 0 and d, in fingers of at most 2 um; vs nmos of at most 1 um
    pmos = [(350, 2000)] * 3 + [(350, 1500)] * 3 + [(350, 840)] * 5 + [(350, 420)]
    nmos = [(150, 1000)] * 3 + [(150, 750)] * 3 + [(150, 420)] * 6
    assert sizes == sorted(pmos + nmos)


def test_vref_switches_folded(layout):
    gates = (region(layout, POLY) & region(layout, DIFF) & region(layout, PSDM)) - region(layout, LVTN)
    heights = [g.bbox().height() for g in gates.each()]
    assert max(heights) == 2000
    assert heights.count(2000) == 9 + 2  # bit 7's vref pmos, and smp's inverters
    assert heights.count(1800) == 5  # bit 6's


def test_pmos_in_nwell(layout):
    pdiff = region(layout, DIFF) & region(layout, PSDM)
    assert (pdiff - region(layout, NWELL)).is_empty()
