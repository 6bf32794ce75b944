import pathlib
import runpy
import sys

import pytest

db = pytest.importorskip("klayout.db")

from tests import drawn as shared  # noqa: E402

SCRIPT = pathlib.Path(__file__).parent.parent / "layout" / "cdac_array.py"
PORTS = ["top", "rep", "bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0", "botd", "vss"]
METALS = {(68, 5): (68, 20), (70, 5): (70, 20), (71, 5): (71, 20)}
CAPM, M1, M2, M3, M4 = (89, 44), (68, 20), (69, 20), (70, 20), (71, 20)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return shared.build(tmp_path_factory, "cdac_array")


@pytest.fixture(scope="module")
def script(tmp_path_factory):
    """the script's own names: its unit map and its geometry"""
    gds = tmp_path_factory.mktemp("run") / "cdac_array.gds"
    argv = sys.argv
    sys.argv = [str(SCRIPT), str(gds)]
    try:
        return runpy.run_path(str(SCRIPT), run_name="cdac_array")
    finally:
        sys.argv = argv


region = shared.region


def test_every_port_labelled_once_on_its_metal(drawn):
    assert sorted(shared.ports_on_their_metal(drawn, METALS)) == sorted(PORTS)


def test_bit_ports_in_order_on_the_bottom_edge(drawn):
    texts = {shape.text.string: shape.text.trans.disp for shape in drawn.top_cell().shapes(drawn.layer(70, 5)).each()}
    order = sorted(texts, key=lambda name: texts[name].x)
    assert order == PORTS[2:11]
    bottom = drawn.top_cell().bbox().bottom
    assert all(point.y - bottom < 1000 for point in texts.values())
    tops = [shape.text.trans.disp for shape in drawn.top_cell().shapes(drawn.layer(71, 5)).each()]
    assert all(drawn.top_cell().bbox().top - point.y < 1000 for point in tops)


def test_units_and_dummies_are_equal_squares(drawn):
    units = [poly.bbox() for poly in region(drawn, CAPM).each()]
    assert len(units) == 2 * (256 + 4 * 17)  # each array and its dummy ring
    assert {(unit.width(), unit.height()) for unit in units} == {(2000, 2000)}


def test_each_bit_in_common_centroid(script):
    size = script["N"]
    units = {}
    for col in range(size):
        for row in range(size):
            units.setdefault(script["unit_net"](col, row), []).append((col, row))
    for bit in range(8):
        cells = units[f"bot{bit}"]
        assert len(cells) == 2 ** bit
        if bit:
            assert sum(c for c, _ in cells) / len(cells) == pytest.approx(7.5)
            assert sum(r for _, r in cells) / len(cells) == pytest.approx(7.5)
    # bit 0 and the terminating unit beside the centre, point-symmetric about it
    assert units["bot0"] + units["botd"] == [(7, 8), (8, 7)]


def test_no_bit_line_or_shield_under_a_top_plate(drawn):
    for layer in (M1, M2):
        assert (region(drawn, layer) & region(drawn, CAPM)).is_empty()


def test_top_plate_met4_crosses_no_bit_line(drawn, script):
    # met4 over met1 only where the top plate's exit crosses the tap strip at the top edge
    inner = db.Region(db.Box(drawn.top_cell().bbox().left, drawn.top_cell().bbox().bottom,
                             drawn.top_cell().bbox().right, round((script["RING_Y2"] - 0.2) * 1000)))
    assert (region(drawn, M4) & region(drawn, M1) & inner).is_empty()


def test_replica_is_the_dac_mirrored(drawn, script):
    axis = round(script["XM"] * 1000)
    box = drawn.top_cell().bbox()
    above = round((script["Y_DUMMY"] - 2) * 1000)  # the arrays; the dac's buses lie below
    left = db.Region(db.Box(box.left, above, axis, box.top))
    right = db.Region(db.Box(axis, above, box.right, box.top))
    mirror = db.Trans(db.Trans.M90, 2 * axis, 0)
    for layer in (CAPM, M1, M2, M3, M4):
        shapes = region(drawn, layer)
        assert ((shapes & left).transformed(mirror) ^ (shapes & right)).is_empty(), layer
