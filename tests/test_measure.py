import math

import pytest

from model import measure
from tests.wavesynth import write_gen_wave, write_hold_wave, write_start_wave, write_wave

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def ramp(start, step, count):
    return [(start + step * k, True) for k in range(count)]


def test_steps_skip_preamble_codes(tmp_path):
    results = [(128, False), (21, False)] + ramp(21, 6, 12)
    wave = measure.read_wave(write_wave(tmp_path / "tri_wave.txt", results))
    low, high, mean, codes = measure.code_steps(measure.conversions(wave))
    assert (low, high) == (6, 6)
    assert mean == pytest.approx(6.0)
    assert codes[0] == 21 and codes[-1] == 87


def test_steps_twice_the_slope(tmp_path):
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", ramp(21, 12, 12)))
    low, high, mean, _ = measure.code_steps(measure.conversions(wave))
    assert (low, high, mean) == (12, 12, pytest.approx(12.0))


def test_steps_downward_sign(tmp_path):
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", ramp(200, -6, 12)))
    low, high, mean, _ = measure.code_steps(measure.conversions(wave))
    assert (low, high, mean) == (-6, -6, pytest.approx(-6.0))


@pytest.mark.parametrize("codes", [
    [21, 26, 33, 39, 45, 51, 57, 63, 69, 75, 81, 87],
    [21, 28, 33, 39, 45, 51, 57, 63, 69, 75, 81, 87],
])
def test_steps_extremes_in_either_order(tmp_path, codes):
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", [(code, True) for code in codes]))
    low, high, mean, _ = measure.code_steps(measure.conversions(wave))
    assert (low, high) == (5, 7)
    assert mean == pytest.approx((codes[-1] - codes[0]) / 11)


def test_steps_need_twelve_codes(tmp_path):
    results = [(128, False), (21, False)] + ramp(21, 6, 11)
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", results))
    with pytest.raises(measure.WaveError):
        measure.code_steps(measure.conversions(wave))


def levels_wave(tmp_path, codes, vref=1.2):
    centres = [5, 40, 76, 111, 146, 181, 216, 251]
    lsb = vref / 256

    def vin(when):
        index = min(max(int((when - 5.3e-6 - 0.5e-6) // 1e-6) + 1, 0), len(centres) - 1)
        return (centres[index] + 0.5) * lsb

    return write_wave(tmp_path / "dc_wave.txt", [(code, True) for code in codes], vin=vin, vref=vref)


def test_dc_error_exact(tmp_path):
    wave = measure.read_wave(levels_wave(tmp_path, [5, 40, 76, 111, 146, 181, 216, 251]))
    worst, report = measure.dc_error(wave)
    assert worst == 0
    assert [ideal for _, _, ideal, _ in report] == [5, 40, 76, 111, 146, 181, 216, 251]


@pytest.mark.parametrize("codes", [
    [6, 40, 76, 111, 146, 181, 214, 251],
    [5, 38, 76, 111, 146, 181, 216, 252],
])
def test_dc_error_worst_in_either_order(tmp_path, codes):
    wave = measure.read_wave(levels_wave(tmp_path, codes))
    assert measure.dc_error(wave)[0] == 2


def test_dc_error_uses_the_reference(tmp_path):
    wave = measure.read_wave(levels_wave(tmp_path, [5, 40, 76, 111, 146, 181, 216, 251], vref=0.6))
    assert measure.dc_error(wave)[0] == 0
    wave["vref_src"] = [2 * value for value in wave["vref_src"]]
    assert measure.dc_error(wave)[0] == math.ceil(251 / 2)


def test_rising_edges_only(tmp_path):
    wave = measure.read_wave(write_wave(tmp_path / "w.txt", ramp(10, 1, 3)))
    rises = measure.edges(wave, "done", rising=True)
    falls = measure.edges(wave, "done", rising=False)
    assert rises[0] == pytest.approx(6.3e-6 + 100e-12, abs=20e-12)
    assert falls[0] == pytest.approx(6.4e-6 + 100e-12, abs=20e-12)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt", "no_header_wave.txt"])
def test_garbled_input_fails(name):
    with pytest.raises(measure.WaveError):
        measure.conversions(measure.read_wave(CASES / name))


def test_missing_input_fails(tmp_path):
    assert measure.main(["tri", str(tmp_path / "absent.txt")]) == 1


def test_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", ramp(21, 6, 12))
    wave = measure.read_wave(path)
    del wave["done"]
    with pytest.raises(measure.WaveError):
        measure.conversions(wave)


def test_main_prints_figures(tmp_path, capsys):
    path = write_wave(tmp_path / "tri_wave.txt", [(128, False), (21, False)] + ramp(21, 6, 12))
    assert measure.main(["tri", str(path)]) == 0
    out = capsys.readouterr().out
    assert "step_min = 6" in out and "step_max = 6" in out and "step_mean = 6.0000" in out


def tri_levels(steps, start=0.1, vref=1.2):
    lsb = vref / 256
    levels = [start]
    for step in steps:
        levels.append(levels[-1] + step * lsb)
    return levels


def tri_wave(tmp_path, steps, vref=1.2):
    """Two preamble conversions, then c0 to c11 carrying done; vtri as given from c0."""
    levels = tri_levels(steps, vref=vref)
    codes = [int(level / (vref / 256)) for level in levels]
    results = [(128, False), (21, False)] + [(code, True) for code in codes]
    path = write_wave(tmp_path / "tri_wave.txt", results, vref=vref, vtri=[0.606, 0.1] + levels)
    return measure.read_wave(path)


def test_analog_steps_known_answer(tmp_path):
    wave = tri_wave(tmp_path, [6.0] * 11)
    low, high, steps, levels = measure.analog_steps(wave, measure.conversions(wave))
    assert len(steps) == 11
    assert low == pytest.approx(6.0, abs=1e-6) and high == pytest.approx(6.0, abs=1e-6)
    assert levels[0] == pytest.approx(0.1 / (1.2 / 256))


def test_analog_steps_twice_the_slope(tmp_path):
    wave = tri_wave(tmp_path, [12.0] * 11)
    low, high, _, _ = measure.analog_steps(wave, measure.conversions(wave))
    assert (low, high) == (pytest.approx(12.0, abs=1e-6), pytest.approx(12.0, abs=1e-6))


def test_analog_steps_in_codes_of_the_reference(tmp_path):
    wave = tri_wave(tmp_path, [6.0] * 11, vref=0.6)
    low, high, _, _ = measure.analog_steps(wave, measure.conversions(wave))
    assert low == pytest.approx(6.0, abs=1e-6)
    wave["vref"] = [2 * value for value in wave["vref"]]
    low, _, _, _ = measure.analog_steps(wave, measure.conversions(wave))
    assert low == pytest.approx(3.0, abs=1e-6)


def test_analog_steps_downward_sign(tmp_path):
    steps = [-6.0] * 11
    levels = tri_levels(steps, start=1.0)
    codes = [int(level / (1.2 / 256)) for level in levels]
    path = write_wave(tmp_path / "w.txt", [(code, True) for code in codes], vtri=levels)
    wave = measure.read_wave(path)
    low, high, _, _ = measure.analog_steps(wave, measure.conversions(wave))
    assert (low, high) == (pytest.approx(-6.0, abs=1e-6), pytest.approx(-6.0, abs=1e-6))


@pytest.mark.parametrize("steps", [
    [5.6] + [6.0] * 9 + [6.4],
    [6.4] + [6.0] * 9 + [5.6],
])
def test_analog_steps_extremes_in_either_order(tmp_path, steps):
    wave = tri_wave(tmp_path, steps)
    low, high, _, _ = measure.analog_steps(wave, measure.conversions(wave))
    assert low == pytest.approx(5.6, abs=1e-6) and high == pytest.approx(6.4, abs=1e-6)


def test_analog_steps_need_twelve_samples(tmp_path):
    levels = tri_levels([6.0] * 10)
    path = write_wave(tmp_path / "w.txt", [(21, True)] * 11, vtri=levels)
    wave = measure.read_wave(path)
    with pytest.raises(measure.WaveError):
        measure.analog_steps(wave, measure.conversions(wave))


def test_analog_steps_need_vtri(tmp_path):
    wave = tri_wave(tmp_path, [6.0] * 11)
    del wave["vtri"]
    with pytest.raises(measure.WaveError):
        measure.analog_steps(wave, measure.conversions(wave))


def test_tri_prints_analog_steps_and_start(tmp_path, capsys):
    tri_wave(tmp_path, [5.8] + [6.0] * 10)
    assert measure.main(["tri", str(tmp_path / "tri_wave.txt")]) == 0
    out = capsys.readouterr().out
    assert "astep_min = 5.8000" in out and "astep_max = 6.0000" in out
    assert "start_code = 21" in out


def start_figures(tmp_path, **options):
    path = write_start_wave(tmp_path / "start_wave.txt", **options)
    return measure.start_level(measure.read_wave(path))


def test_start_level_known_answer(tmp_path):
    figures = start_figures(tmp_path)
    assert figures["start_code"] == pytest.approx(0.1 / (1.2 / 256), abs=1e-6)
    assert figures["vstart_mv"] == pytest.approx(100.0, abs=0.01)


def test_start_level_reads_c0_not_c_1(tmp_path):
    figures = start_figures(tmp_path, vtri_c_1=0.1, vtri_c0=0.2)
    assert figures["start_code"] == pytest.approx(0.2 / (1.2 / 256), abs=1e-6)


def test_start_level_in_codes_of_the_reference(tmp_path):
    figures = start_figures(tmp_path, vref=0.6)
    assert figures["start_code"] == pytest.approx(0.1 / (0.6 / 256), abs=1e-6)


def settle_expected(tau, final):
    band = measure.SETTLE_LSB * 1.2 / 256
    return max(tau * math.log(final / band) - 0.9e-6, 0.0) * 1e6


@pytest.mark.parametrize("taus", [
    {"vcmi": 0.3e-6, "vcmw": 0.5e-6, "vstart": 0.05e-6},
    {"vcmi": 0.5e-6, "vcmw": 0.3e-6, "vstart": 0.05e-6},
])
def test_start_settling_worst_in_either_order(tmp_path, taus):
    figures = start_figures(tmp_path, taus=taus)
    expect_vcmi = settle_expected(taus["vcmi"], 0.606)
    expect_vcmw = settle_expected(taus["vcmw"], 0.6)
    assert figures["settle_vcmi_us"] == pytest.approx(expect_vcmi, abs=0.01)
    assert figures["settle_vcmw_us"] == pytest.approx(expect_vcmw, abs=0.01)
    assert figures["settle_vstart_us"] == pytest.approx(0.0, abs=0.01)
    assert figures["settle_us"] == pytest.approx(max(expect_vcmi, expect_vcmw), abs=0.01)


def test_start_settling_judged_before_gen_en_edge(tmp_path):
    # a 5 mV kick from gen_en's edge on, ten times the band, leaves the figures as they were
    plain = start_figures(tmp_path)
    kicked = start_figures(tmp_path, kick=5e-3)
    assert kicked["settle_vcmw_us"] == pytest.approx(plain["settle_vcmw_us"], abs=0.01)
    assert kicked["settle_us"] == pytest.approx(plain["settle_us"], abs=0.01)
    assert plain["settle_vcmw_us"] == pytest.approx(settle_expected(0.5e-6, 0.6), abs=0.01)


def edge_wave(values, step=1e-9):
    return {"time": [k * step for k in range(len(values))], "g": values, "vdd": [1.8] * len(values)}


def test_edge_start_rising_and_falling():
    wave = edge_wave([0.0, 0.0, 0.1, 0.5, 1.2, 1.8, 1.8])
    crossing = measure.edges(wave, "g", rising=True)[0]
    assert measure.edge_start(wave, "g", crossing) == pytest.approx(2e-9)
    wave = edge_wave([1.8, 1.8, 1.75, 1.2, 0.3, 0.0, 0.0])
    crossing = measure.edges(wave, "g", rising=False)[0]
    assert measure.edge_start(wave, "g", crossing) == pytest.approx(2e-9)


def test_edge_start_needs_a_sample_at_rest():
    wave = edge_wave([0.5, 0.6, 1.2, 1.8])
    with pytest.raises(measure.WaveError):
        measure.edge_start(wave, "g", measure.edges(wave, "g", rising=True)[0])
    with pytest.raises(measure.WaveError):
        measure.edge_start({"time": [0.0], "vdd": [1.8]}, "g", 0.0)


def test_start_needs_irst_falling(tmp_path):
    wave = measure.read_wave(write_start_wave(tmp_path / "w.txt"))
    wave["irst"] = [0.0 for _ in wave["irst"]]
    with pytest.raises(measure.WaveError):
        measure.start_level(wave)


def test_start_missing_and_garbled_fail(tmp_path):
    assert measure.main(["start", str(tmp_path / "absent.txt")]) == 1
    assert measure.main(["start", str(CASES / "garbled_wave.txt")]) == 1
    path = write_start_wave(tmp_path / "w.txt")
    wave = measure.read_wave(path)
    del wave["vstart"]
    with pytest.raises(measure.WaveError):
        measure.start_level(wave)


def gen_figures(tmp_path, steps, **options):
    path = write_gen_wave(tmp_path / "gen_step_wave.txt", steps, **options)
    return measure.generator_steps(measure.read_wave(path))


def test_gen_steps_known_answer(tmp_path):
    figures, steps = gen_figures(tmp_path, [6.0] * 6 + [-6.0] * 6)
    assert steps == pytest.approx([6.0] * 6 + [-6.0] * 6, abs=1e-6)
    assert figures["step_min_code"] == pytest.approx(6.0, abs=1e-6)
    assert figures["step_max_code"] == pytest.approx(6.0, abs=1e-6)
    assert figures["walk_code"] == pytest.approx(0.0, abs=1e-6)


def test_gen_steps_twice_the_step(tmp_path):
    figures, _ = gen_figures(tmp_path, [12.0] * 6 + [-12.0] * 6)
    assert figures["step_min_code"] == pytest.approx(12.0, abs=1e-6)


def test_gen_walk_sign(tmp_path):
    figures, _ = gen_figures(tmp_path, [6.05] * 6 + [-5.95] * 6)
    assert figures["walk_raw_code"] == pytest.approx(0.05, abs=1e-6)
    assert figures["walk_code"] == pytest.approx(0.05, abs=1e-6)
    figures, _ = gen_figures(tmp_path, [5.95] * 6 + [-6.05] * 6)
    assert figures["walk_code"] == pytest.approx(-0.05, abs=1e-6)


def test_gen_walk_takes_vcmw_back_to_rest(tmp_path):
    # vcmw 10 mV high in every p1: each step loses (6/256)(10 mV), the settled walk does not
    shift = 6 / 256 * 0.010 / (1.2 / 256)
    steps = [6.0 - shift] * 6 + [-6.0 - shift] * 6
    dirs = [1] * 6 + [-1] * 6
    figures, _ = gen_figures(tmp_path, steps, dir_pattern=dirs, vcmw_p1=0.0)
    assert figures["walk_code"] == pytest.approx(-shift, abs=1e-6)
    path = write_gen_wave(tmp_path / "w.txt", steps, dir_pattern=dirs)
    wave = measure.read_wave(path)
    inside = [0.3e-6 <= when % 1e-6 <= 0.55e-6 and 2e-6 <= when < 14e-6 for when in wave["time"]]
    wave["vcmw"] = [0.6 + (0.010 if flag else 0.0) for flag in inside]
    figures, _ = measure.generator_steps(wave)
    assert figures["walk_raw_code"] == pytest.approx(-shift, abs=1e-6)
    assert figures["walk_code"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("steps", [
    [5.6] + [6.0] * 5 + [-6.0] * 5 + [-6.4],
    [6.4] + [6.0] * 5 + [-6.0] * 5 + [-5.6],
])
def test_gen_steps_extremes_in_either_order(tmp_path, steps):
    figures, _ = gen_figures(tmp_path, steps)
    assert figures["step_min_code"] == pytest.approx(5.6, abs=1e-6)
    assert figures["step_max_code"] == pytest.approx(6.4, abs=1e-6)


def test_gen_steps_need_six_up_then_six_down(tmp_path):
    with pytest.raises(measure.WaveError):
        gen_figures(tmp_path, [6.0] * 5 + [-6.0] * 7)


def test_gen_steps_missing_and_garbled_fail(tmp_path):
    assert measure.main(["gen_step", str(tmp_path / "absent.txt")]) == 1
    assert measure.main(["gen_step", str(CASES / "garbled_wave.txt")]) == 1
    wave = measure.read_wave(write_gen_wave(tmp_path / "w.txt", [6.0] * 6 + [-6.0] * 6))
    del wave["vcmw"]
    with pytest.raises(measure.WaveError):
        measure.generator_steps(wave)


def test_gen_step_prints_figures(tmp_path, capsys):
    write_gen_wave(tmp_path / "gen_step_wave.txt", [6.1] * 6 + [-5.9] * 6)
    assert measure.main(["gen_step", str(tmp_path / "gen_step_wave.txt")]) == 0
    out = capsys.readouterr().out
    assert "step_min_code = 5.90000" in out and "step_max_code = 6.10000" in out
    assert "walk_code = 0.10000" in out


LSB_MV = 1200 / 256


def hold_figures(tmp_path, held, **options):
    path = write_hold_wave(tmp_path / "sampler_hold_wave.txt", held, **options)
    return measure.held_top_rep(measure.read_wave(path))


def test_hold_known_answer(tmp_path):
    figures, rows = hold_figures(tmp_path, [0.1, -0.3, 0.2, 0.0], vcm=[0.6, 0.85, 0.4, 0.55])
    assert [row["held_mv"] for row in rows] == pytest.approx([0.1, -0.3, 0.2, 0.0], abs=1e-6)
    assert figures["toprep_lsb"] == pytest.approx(0.3 / LSB_MV, abs=1e-6)
    assert figures["toprep_mv"] == pytest.approx(-0.3, abs=1e-6)
    assert (figures["vcm_min_v"], figures["vcm_max_v"]) == (pytest.approx(0.4), pytest.approx(0.85))


def test_hold_twice_the_error(tmp_path):
    figures, _ = hold_figures(tmp_path, [0.2, -0.6, 0.4, 0.0])
    assert figures["toprep_lsb"] == pytest.approx(0.6 / LSB_MV, abs=1e-6)


@pytest.mark.parametrize("held", [[0.45, -0.2, 0.1], [0.1, -0.2, 0.45], [-0.45, 0.2, 0.1], [0.1, 0.2, -0.45]])
def test_hold_worst_in_either_order_and_sign(tmp_path, held):
    figures, _ = hold_figures(tmp_path, held)
    assert figures["toprep_lsb"] == pytest.approx(0.45 / LSB_MV, abs=1e-6)
    assert figures["toprep_mv"] == pytest.approx(max(held, key=abs), abs=1e-6)


@pytest.mark.parametrize("vcm", [[0.3, 0.9, 0.6], [0.9, 0.6, 0.3]])
def test_hold_vcm_extremes_in_either_order(tmp_path, vcm):
    figures, _ = hold_figures(tmp_path, [0.0, 0.0, 0.0], vcm=vcm)
    assert (figures["vcm_min_v"], figures["vcm_max_v"]) == (pytest.approx(0.3), pytest.approx(0.9))


def test_hold_in_lsb_of_the_reference(tmp_path):
    figures, _ = hold_figures(tmp_path, [0.3, 0.0, 0.0], vref=0.6)
    assert figures["toprep_lsb"] == pytest.approx(0.3 / (LSB_MV / 2), abs=1e-6)


def test_hold_read_before_the_trials(tmp_path):
    figures, _ = hold_figures(tmp_path, [0.3, 0.0, 0.0], swing=-0.5, gap=30e-9)
    assert figures["toprep_lsb"] == pytest.approx(0.3 / LSB_MV, abs=1e-6)


@pytest.mark.parametrize("gap", [-20e-9, 10e-9])
def test_hold_needs_smp_after_smpt(tmp_path, gap):
    with pytest.raises(measure.WaveError):
        hold_figures(tmp_path, [0.1, 0.1, 0.1], gap=gap)


def test_hold_needs_three_samples(tmp_path):
    with pytest.raises(measure.WaveError):
        hold_figures(tmp_path, [0.1, 0.1])


def test_hold_missing_and_garbled_fail(tmp_path):
    assert measure.main(["sampler_hold", str(tmp_path / "absent.txt")]) == 1
    assert measure.main(["sampler_hold", str(CASES / "garbled_wave.txt")]) == 1
    wave = measure.read_wave(write_hold_wave(tmp_path / "w.txt", [0.1, 0.1, 0.1]))
    del wave["rep"]
    with pytest.raises(measure.WaveError):
        measure.held_top_rep(wave)


def test_hold_prints_figures(tmp_path, capsys):
    write_hold_wave(tmp_path / "sampler_hold_wave.txt", [0.1, -0.3, 0.2], vcm=[0.6, 0.85, 0.4])
    assert measure.main(["sampler_hold", str(tmp_path / "sampler_hold_wave.txt")]) == 0
    out = capsys.readouterr().out
    assert f"toprep_lsb = {0.3 / LSB_MV:.4f}" in out
    assert "vcm_min_v = 0.4000" in out and "vcm_max_v = 0.8500" in out


STEP_LEVELS = [0.75, 1.25] * 4 + [254.25, 255.25] + [254.75, 255.25] * 3 + [0.75, 1.25] * 4 + [
    127.75, 128.25, 63.75, 64.25, 191.75, 192.25]


def steps_wave(tmp_path, codes=None, levels=STEP_LEVELS, vref=1.2, vcm=None):
    lsb = vref / 256
    codes = codes or [math.floor(level) for level in levels]

    def vin(when):
        index = min(max(int((when - 5.3e-6) // 1e-6), 0), len(levels) - 1)
        return levels[index] * lsb

    path = write_wave(tmp_path / "dc_steps_wave.txt", [(code, True) for code in codes], vin=vin,
                      vref=vref, vcm=vcm)
    return measure.read_wave(path)


def test_steps_all_exact(tmp_path):
    figures, report = measure.step_codes(steps_wave(tmp_path))
    assert figures["codes_wrong"] == 0
    assert [row["ideal"] for row in report] == [math.floor(level) for level in STEP_LEVELS]
    assert report[8]["vin"] == pytest.approx(254.25 * 1.2 / 256, abs=1e-9)
    assert report[8]["ideal"] == 254


@pytest.mark.parametrize("index, code", [(0, 1), (29, 191), (9, 254), (15, 254)])
def test_steps_one_wrong_anywhere(tmp_path, index, code):
    codes = [math.floor(level) for level in STEP_LEVELS]
    codes[index] = code
    assert measure.step_codes(steps_wave(tmp_path, codes))[0]["codes_wrong"] == 1


def test_steps_count_both_signs(tmp_path):
    codes = [math.floor(level) for level in STEP_LEVELS]
    codes[3] += 1
    codes[24] -= 1
    codes[25] += 2
    assert measure.step_codes(steps_wave(tmp_path, codes))[0]["codes_wrong"] == 3


def test_steps_use_the_reference(tmp_path):
    wave = steps_wave(tmp_path, vref=0.6)
    assert measure.step_codes(wave)[0]["codes_wrong"] == 0
    wave["vref_src"] = [2 * value for value in wave["vref_src"]]
    halved = sum(1 for level in STEP_LEVELS if math.floor(level) != math.floor(level / 2))
    assert halved == 22
    assert measure.step_codes(wave)[0]["codes_wrong"] == halved


@pytest.mark.parametrize("vcm", [[0.6] * 8 + [0.9] + [0.6] * 7 + [0.3] + [0.6] * 13,
                                 [0.6] * 8 + [0.3] + [0.6] * 7 + [0.9] + [0.6] * 13])
def test_steps_vcm_extremes_in_either_order(tmp_path, vcm):
    figures, report = measure.step_codes(steps_wave(tmp_path, vcm=vcm))
    assert (figures["vcm_min_v"], figures["vcm_max_v"]) == (pytest.approx(0.3), pytest.approx(0.9))
    assert report[8]["vcm"] == pytest.approx(vcm[8])


def test_steps_need_thirty_conversions(tmp_path):
    with pytest.raises(measure.WaveError):
        measure.step_codes(steps_wave(tmp_path, levels=STEP_LEVELS[:29]))


def test_steps_input_outside_the_range_fails(tmp_path):
    levels = list(STEP_LEVELS)
    levels[10] = 256.5
    with pytest.raises(measure.WaveError):
        measure.step_codes(steps_wave(tmp_path, codes=[min(math.floor(x), 255) for x in levels], levels=levels))


def test_steps_missing_and_garbled_fail(tmp_path):
    assert measure.main(["dc_steps", str(tmp_path / "absent.txt")]) == 1
    assert measure.main(["dc_steps", str(CASES / "garbled_wave.txt")]) == 1
    wave = steps_wave(tmp_path)
    del wave["vcm"]
    with pytest.raises(measure.WaveError):
        measure.step_codes(wave)


def test_steps_print_figures(tmp_path, capsys):
    codes = [math.floor(level) for level in STEP_LEVELS]
    codes[12] = 255
    steps_wave(tmp_path, codes)
    assert measure.main(["dc_steps", str(tmp_path / "dc_steps_wave.txt")]) == 0
    out = capsys.readouterr().out
    assert "codes_wrong = 1" in out and "ideal 254, code 255, vcm 0.6000 V  wrong" in out
    assert "vcm_min_v = 0.6000" in out


RATIO = {"a_f": 61.9e-15, "b_f": 0.2e-15, "c_f": 2633.6e-15, "d_f": 1.3e-15, "e_f": 0.1e-15, "unit_f": 9.245e-15}


def ratio_files(tmp_path, figures=RATIO, cs_units=6, strays=None):
    lines = [f"{name} {value:.6e}" for name, value in figures.items()]
    (tmp_path / "scint_ratio.txt").write_text("\n".join(lines) + "\n")
    cells = [".subckt other vg co", "X1 vg co sky130_fd_pr__cap_mim_m3_1 w=2 l=2", ".ends other",
             ".subckt scint vref vg out vss"]
    cells += [f"X{n} cr cl sky130_fd_pr__cap_mim_m3_1 l=2 w=2" for n in range(cs_units)]
    cells += [f"X{100 + n} vg co sky130_fd_pr__cap_mim_m3_1 l=2 w=2" for n in range(256)]
    cells += [f"X400 vss vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2", "X401 cl p1e ra vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35"]
    for n, (a, b, value) in enumerate(strays or [("cl", "vg", "1.2f"), ("cr", "cl", "5e-15"), ("vg", "co", "260f"),
                                                 ("co", "cr", "6f"), ("out", "vg", "0.4f"), ("cl", "co", "27f")]):
        cells.append(f"Cw{n} {a} {b} {value}")
    cells.append(".ends scint")
    (tmp_path / "cells.spice").write_text("\n".join(cells) + "\n")
    return tmp_path / "scint_ratio.txt", tmp_path / "cells.spice"


def test_ratio_known_answer(tmp_path):
    figures, netlist = ratio_files(tmp_path)
    parts = measure.step_ratio(measure.read_figures(figures), *measure.cell_parts(netlist))
    # 61.7 fF in p2, of which 1.2 fF couples straight into vg and leaves again in p1
    assert parts["step_code"] == pytest.approx(256 * 60.5 / 2633.6, rel=1e-6)
    assert parts["cs_ff"] == pytest.approx(60.5) and parts["ci_ff"] == pytest.approx(2633.6)
    assert parts["cs_p2_ff"] == pytest.approx(61.7) and parts["cs_direct_ff"] == pytest.approx(1.2)
    assert (parts["cs_units"], parts["ci_units"]) == (6, 256)
    assert parts["cl_vg_ff"] == pytest.approx(1.2) and parts["cl_cr_ff"] == pytest.approx(5.0)
    assert parts["co_vg_ff"] == pytest.approx(260) and parts["out_cr_ff"] == 0
    cs = 6 * 9.245 + 5.0
    ci = 256 * 9.245 + 260 + 6 + 0.4
    assert parts["step_parts_code"] == pytest.approx(256 * cs / ci, rel=1e-6)


def test_ratio_seventh_unit_and_strays_count(tmp_path):
    figures, netlist = ratio_files(tmp_path, cs_units=7, strays=[("cl", "cr", "1e-12"), ("cl", "vg", "1e-12")])
    parts = measure.step_ratio(measure.read_figures(figures), *measure.cell_parts(netlist))
    assert parts["cs_units"] == 7
    assert parts["step_parts_code"] == pytest.approx(256 * (7 * 9.245 + 1000) / (256 * 9.245), rel=1e-6)


def test_ratio_direct_coupling_taken_out_not_added(tmp_path):
    # the p1 run's direct charge lowers the step; swapping the p1 runs (a negative direct
    # charge) fails rather than raising it
    more = RATIO | {"d_f": 3.1e-15}
    parts = measure.step_ratio(measure.read_figures(ratio_files(tmp_path, more)[0]), *measure.cell_parts(tmp_path / "cells.spice"))
    assert parts["step_code"] == pytest.approx(256 * 58.7 / 2633.6, rel=1e-6)
    swapped = RATIO | {"d_f": 0.1e-15, "e_f": 1.3e-15}
    with pytest.raises(measure.WaveError):
        measure.step_ratio(measure.read_figures(ratio_files(tmp_path, swapped)[0]), *measure.cell_parts(tmp_path / "cells.spice"))


@pytest.mark.parametrize("change", [{"b_f": 62e-15}, {"c_f": -2633.6e-15}, {"unit_f": 0.0}])
def test_ratio_needs_positive_capacitance(tmp_path, change):
    figures, netlist = ratio_files(tmp_path, RATIO | change)
    with pytest.raises(measure.WaveError):
        measure.step_ratio(measure.read_figures(figures), *measure.cell_parts(netlist))


def test_ratio_needs_both_capacitors(tmp_path):
    figures, netlist = ratio_files(tmp_path, cs_units=0)
    with pytest.raises(measure.WaveError):
        measure.step_ratio(measure.read_figures(figures), *measure.cell_parts(netlist))
    with pytest.raises(measure.WaveError):
        measure.cell_parts(netlist, cell="sampler")


@pytest.mark.parametrize("text", ["a_f 1e-15\nb_f 0\nc_f 2e-12\n", "a_f 1e-15\nb_f x\nc_f 2e-12\nunit_f 9e-15\n",
                                  "a_f 1e-15\na_f 2e-15\nb_f 0\nc_f 2e-12\nunit_f 9e-15\n", "a_f 1e-15 2\n"])
def test_ratio_garbled_figures_fail(tmp_path, text):
    path = tmp_path / "scint_ratio.txt"
    path.write_text(text)
    with pytest.raises(measure.WaveError):
        measure.read_figures(path)


def test_spice_numbers():
    assert measure.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert measure.spice_number("2e-15") == pytest.approx(2e-15)
    assert measure.spice_number("3p") == pytest.approx(3e-12)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("4.2fF") == pytest.approx(4.2e-15)
    with pytest.raises(measure.WaveError):
        measure.spice_number("f1")


def test_ratio_main(tmp_path, capsys, monkeypatch):
    figures, netlist = ratio_files(tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert measure.main(["scint_ratio", str(figures)]) == 1
    assert measure.main(["scint_ratio", str(tmp_path / "absent.txt"), "--netlist", str(netlist)]) == 1
    assert measure.main(["scint_ratio", str(figures), "--netlist", str(tmp_path / "absent.spice")]) == 1
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert measure.main(["scint_ratio", str(figures)]) == 0
    out = capsys.readouterr().out
    assert f"step_code = {256 * 60.5 / 2633.6:.5f}" in out and "cs_units = 6" in out and "cl-vg 1.2000" in out
