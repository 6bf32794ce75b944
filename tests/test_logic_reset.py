import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches/logic" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reset = load("reset")


def test_figure_known_answer():
    assert reset.parse_unknown("unknown: test 1, pass is x\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = -1\n",
                                  "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_figure_missing_or_garbled(text):
    with pytest.raises(ValueError):
        reset.parse_unknown(text)


def test_controller_known_after_reset(tmp_path):
    assert reset.parse_unknown(reset.simulate(tmp_path, reset.sources())) == 0


def test_register_without_reset_is_counted(tmp_path):
    # f_osc left out of the reset: unknown in both controllers after release
    files = []
    for name in reset.sources():
        path = pathlib.Path(name)
        if path.name == "nintri_bist.sv":
            text = path.read_text()
            marker = "            f_osc     <= 1'b0;\n"
            assert marker in text
            path = tmp_path / path.name
            path.write_text(text.replace(marker, "", 1))
        files.append(str(path))
    assert reset.parse_unknown(reset.simulate(tmp_path, files)) == 2


def test_broken_source_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (\n")
    with pytest.raises(RuntimeError):
        reset.simulate(tmp_path, reset.sources() + [str(broken)])
