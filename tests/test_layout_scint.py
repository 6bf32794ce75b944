import importlib.util
import pathlib

import pytest

db = pytest.importorskip("klayout.db")

from tests import drawn  # noqa: E402

SCRIPT = pathlib.Path(__file__).parent.parent / "layout" / "scint.py"
PORTS = {"vref", "vcmw", "vstart", "vg", "out", "p1", "p2", "dir", "irst", "gen_en", "vdd", "vss"}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20), (72, 5): (72, 20)}


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.build(tmp_path_factory, "scint")


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("scint_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


region = drawn.region


def test_every_port_labelled_once_on_its_metal(layout):
    assert sorted(drawn.ports_on_their_metal(layout, METALS)) == sorted(PORTS)


def test_units_all_alike(layout, script):
    units = [poly.bbox() for poly in region(layout, (89, 44)).each()]
    assert len(units) == script.ROWS * script.COLS
    assert {(unit.width(), unit.height()) for unit in units} == {(2000, 2000)}


def test_cs_inside_ci_symmetric_with_a_dummy_ring(script):
    cells = [(col, row, script.kind(col, row)) for row in range(script.ROWS) for col in range(script.COLS)]
    count = {what: sum(1 for *_, kind in cells if kind == what) for what in "DIS"}
    assert (count["I"], count["S"]) == (256, 6)
    ring = [kind for col, row, kind in cells if col in (0, script.COLS - 1) or row in (0, script.ROWS - 1)]
    assert set(ring) == {"D"}
    cs = [(col, row) for col, row, kind in cells if kind == "S"]
    for col, row in cs:
        assert (script.COLS - 1 - col, script.ROWS - 1 - row) in cs
        around = {script.kind(col + dx, row + dy) for dx in (-2, -1, 0, 1, 2) for dy in (-2, -1, 0, 1, 2)} - {"S"}
        assert around == {"I"}
