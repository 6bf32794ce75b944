import pytest

db = pytest.importorskip("klayout.db")

from tests import drawn  # noqa: E402

PORTS = {"vin", "vtri", "vs", "tsel", "smpt", "top", "rep", "vcm", "vdd", "vss"}
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20)}
DIFF, POLY, LVTN, NWELL = (65, 20), (66, 20), (125, 44), (64, 20)
WIRING = [(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    return drawn.build(tmp_path_factory, "sampler")


region = drawn.region


def labels(layout):
    return drawn.labels(layout, METALS)


def test_every_port_labelled_once_on_its_metal(layout):
    assert sorted(drawn.ports_on_their_metal(layout, METALS)) == sorted(PORTS)


def test_top_and_rep_leave_side_by_side_about_vcm(layout):
    found = labels(layout)
    top, rep, vcm = found["top"][1], found["rep"][1], found["vcm"][1]
    assert top.y == rep.y == vcm.y == layout.top_cell().bbox().top - 200
    assert vcm.x == 0 and top.x == -rep.x < 0


def test_switch_rows_mirror_about_the_axis(layout):
    """everything drawn over the switches' width, from their taps down to the drivers' well,
    is its own mirror image about x = 0 (the supply rails run on to straps at the sides)"""
    switches = region(layout, LVTN).bbox()  # the topmost lvt region holds both switch rows
    rows = [p.bbox() for p in region(layout, LVTN).each() if p.bbox().top == switches.top]
    window = db.Box(-6400, rows[0].bottom - 3000, 6400, layout.top_cell().bbox().top)
    mirror = db.Trans(db.Trans.M90)
    for number in WIRING:
        shapes = region(layout, number) & db.Region(window)
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), number


def test_lvt_gates_are_switches_and_mux(layout):
    gates = region(layout, POLY) & region(layout, DIFF) & region(layout, LVTN)
    sizes = sorted((g.bbox().width(), g.bbox().height()) for g in gates.each())
    # 12 pmos and 12 nmos switch fingers, 8 mux pmos fingers of 4, 4 mux nmos of 3
    assert sizes == sorted([(350, 2000)] * 12 + [(150, 420)] * 12 + [(350, 4000)] * 8 + [(150, 3000)] * 4)


def test_long_channel_drivers(layout):
    gates = (region(layout, POLY) & region(layout, DIFF)) - region(layout, LVTN)
    sizes = sorted((g.bbox().width(), g.bbox().height()) for g in gates.each())
    assert (4000, 840) in sizes  # smpsb's weak pull-up
    assert (2000, 420) in sizes  # smps's weak pull-down
    assert len(sizes) == 12


def test_pmos_in_nwell(layout):
    pdiff = region(layout, DIFF) & region(layout, (94, 20))
    assert (pdiff - region(layout, NWELL)).is_empty()
