import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_route_violations_last_iteration():
    assert flow.route_violations(case("flow_route.txt")) == 3


def test_route_unfinished_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("flow_route_unfinished.txt"))


def test_route_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_items_counted():
    assert flow.drc_count(case("flow_drc.txt")) == 2


def test_drc_clean_report():
    clean = case("flow_drc.txt").split("<items>")[0] + "<items>\n </items>\n</report-database>\n"
    assert flow.drc_count(clean) == 0


@pytest.mark.parametrize("text", [case("flow_drc_truncated.txt"), "", "0\n",
                                  "<report-database><items/></report-database>"])
def test_drc_garbled_fails(text):
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_corner_slacks_known_answer():
    slacks = flow.corner_slacks(case("flow_finish.txt"))
    assert slacks == {"slow": (1.5975, 0.4261), "fast": (-0.75, 0.1287), "typ": (3.3273, 0.228)}


def test_worst_keeps_sign_and_picks_each_worst():
    setup, hold = flow.worst_slacks(flow.corner_slacks(case("flow_finish.txt")))
    assert setup == -0.75
    assert hold == 0.1287


@pytest.mark.parametrize("slacks", [{"slow": (1.0, 0.3), "fast": (2.0, 0.2)},
                                    {"fast": (2.0, 0.2), "slow": (1.0, 0.3)},
                                    {"slow": (2.0, 0.2), "fast": (1.0, 0.3)}])
def test_worst_of_two_corners_either_order(slacks):
    assert flow.worst_slacks(slacks) == (1.0, 0.2)


def test_typ_is_not_timed():
    assert flow.worst_slacks({"slow": (1.0, 0.3), "fast": (2.0, 0.2), "typ": (-5.0, -5.0)}) == (1.0, 0.2)


def test_missing_corner_fails():
    text = case("flow_finish.txt").replace("finish worst slack corner fast", "finish worst slack corner ff")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(flow.corner_slacks(text))


@pytest.mark.parametrize("old, new", [("hold 0.1287", "hold ---"), ("setup 1.5975\n", ""),
                                      ("setup -0.7500", "setup INF"), ("setup 1.5975", "setup 1e+30")])
def test_garbled_slack_fails(old, new):
    text = case("flow_finish.txt").replace(old, new)
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_power_known_answer():
    assert flow.total_power(case("flow_finish.txt")) == pytest.approx(8.89e-05, rel=1e-3)
    assert flow.total_power(case("flow_finish.txt"), "slow") == pytest.approx(6.72e-05, rel=1e-3)


@pytest.mark.parametrize("old, new", [
    ("Corner: typ", "Corner: tt"),
    ("Power (Watts)\n----------------------------------------------------------------\nSequential             3.66e-05",
     "Power (mW)\n----------------------------------------------------------------\nSequential             3.66e-05"),
    ("Total                  6.25e-05   2.64e-05   2.29e-09   8.89e-05",
     "Total                  6.25e-05   2.64e-05   2.29e-09   1.78e-04"),
    ("Total                  6.25e-05   2.64e-05   2.29e-09   8.89e-05",
     "Total                  6.25e-05   2.64e-05   2.29e-09   -nan")])
def test_garbled_power_fails(old, new):
    text = case("flow_finish.txt").replace(old, new)
    with pytest.raises(flow.FlowError):
        flow.total_power(text)


def build_run(tmp_path, finish="flow_finish.txt"):
    for folder, name, text in [("logs", "5_2_route.log", case("flow_route.txt")),
                               ("reports", "6_drc.lyrdb", case("flow_drc.txt")),
                               ("reports", "6_finish.rpt", case(finish)),
                               ("results", "6_final.gds", "gds")]:
        path = tmp_path / folder / flow.STAGE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_figures_known_answer(tmp_path):
    build_run(tmp_path)
    lines = flow.figures(tmp_path)
    assert lines[:4] == ["route_violations = 5", "setup_slack_ns = -0.750",
                         "hold_slack_ns = 0.129", "logic_idd_ua = 49.39"]


@pytest.mark.parametrize("missing", ["logs/{}/5_2_route.log", "reports/{}/6_drc.lyrdb",
                                     "reports/{}/6_finish.rpt", "results/{}/6_final.gds"])
def test_missing_report_fails(tmp_path, missing):
    build_run(tmp_path)
    (tmp_path / missing.format(flow.STAGE)).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(tmp_path)
