import math
import pathlib
import shutil
import subprocess

import pytest

from model import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent


# comparator trip search

def search(trip_mv, supply=1.8, inverted=False, halvings=9):
    """Trials as benches/offset.sp makes them, on a comparator that trips at trip_mv."""
    low, high, trials = -20.0, 20.0, []
    for _ in range(halvings):
        middle = (low + high) / 2
        decides_high = (middle > trip_mv) != inverted
        trials.append((middle, supply if decides_high else 0.0, supply))
        if decides_high:
            high = middle
        else:
            low = middle
    return trials


@pytest.mark.parametrize("trip", [1.3, -1.3, 2.6, 0.004, -17.2])
def test_trip_point_known(trip):
    assert blocks.trip_point(search(trip)) == pytest.approx(trip, abs=0.04)


def test_trip_point_reads_half_the_supply():
    # 0.9 V is low against 1.89 V and high against 1.71 V
    assert blocks.trip_point([(-0.01, 0.9, 1.89), (0.01, 0.9, 1.71)]) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.trip_point([(-0.01, 0.9, 1.71), (0.01, 0.9, 1.89)])


def test_trip_point_inverted_output_fails():
    trials = search(1.3)
    flipped = [(vd, supply - out, supply) for vd, out, supply in trials]
    with pytest.raises(blocks.BenchError, match="monotonic"):
        blocks.trip_point(flipped)


@pytest.mark.parametrize("trip", [25.0, -25.0])
def test_trip_point_outside_window_fails(trip):
    with pytest.raises(blocks.BenchError, match="outside"):
        blocks.trip_point(search(trip))


@pytest.mark.parametrize("halvings", [4, 8])
def test_trip_point_short_search_fails(halvings):
    # the deck makes nine halvings; one fewer leaves a bracket wider than the resolution
    with pytest.raises(blocks.BenchError, match="bracket"):
        blocks.trip_point(search(1.3, halvings=halvings))


def test_offset_files(tmp_path, capsys):
    lines = ["vd_mv out_v vdd_v"] + [f"{vd} {out} {supply}" for vd, out, supply in search(-2.4)]
    (tmp_path / "offset_trials.txt").write_text("\n".join(lines) + "\n")
    assert blocks.main(["offset", str(tmp_path)]) == 0
    figure = float(capsys.readouterr().out.split("offset_mv = ")[1])
    assert figure == pytest.approx(-2.4, abs=0.04)


@pytest.mark.parametrize("text", ["", "vd_mv out_v vdd_v\n", "vd_mv out_v vdd_v\n0.1 1.8\n",
                                  "vd_mv out_v vdd_v\n0.1 x 1.8\n0.2 0 1.8\n"])
def test_offset_garbled(tmp_path, text):
    (tmp_path / "offset_trials.txt").write_text(text)
    assert blocks.main(["offset", str(tmp_path)]) == 1


def test_offset_missing(tmp_path):
    assert blocks.main(["offset", str(tmp_path)]) == 1


STAND_IN = """.param vdd=1.8
* stand-ins for the search's own test: a comparator that trips at vd = {trip} plus a hundredth
* of its inputs' common mode above 0.6 V, and a bias block that sinks 5 uA from ib
.subckt comparator inp inn cmpclk ib out vdd vss
rib vdd ib 10k
bout out vss v = v(vdd,vss)*(1 + tanh((v(inp,inn) - {trip} - 0.01*(v(inp,vss) - 0.6))*2e5))/2
.ends
.subckt bias ib_cmp ib_ota gen_en vdd vss
iib ib_cmp vss 5u
.ends
"""


def stand_in_search(folder, trip_mv, vcm):
    """benches/offset.sp on the stand-ins at input common mode vcm: its trials and its output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches/offset.sp").read_text().splitlines()
    includes = [line for line in deck if line.lower().startswith(".include")]
    assert includes == [".include analog/bias.sp"]
    common = [line for line in deck if line.startswith(".param vcm_in")]
    assert len(common) == 1
    body = [f".param vcm_in = {vcm}" if line in common else line for line in deck[1:] if line not in includes]
    text = "\n".join([deck[0], STAND_IN.format(trip=trip_mv / 1000)] + body) + "\n"
    (folder / "run.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, check=True, capture_output=True, text=True,
                         timeout=120)
    return blocks.read_table(folder / "offset_trials.txt", 3), run.stdout


@pytest.mark.parametrize("trip_mv", [1.3, -3.1])
def test_offset_deck_search(tmp_path, trip_mv):
    trials, output = stand_in_search(tmp_path, trip_mv, 0.6)
    assert len(trials) == 9
    assert blocks.trip_point(trials) == pytest.approx(trip_mv, abs=0.05)
    assert float(output.split("ib_ua = ")[1].split()[0]) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("vcm, shift_mv", [(0.3, -3.0), (0.9, 3.0)])
def test_offset_deck_common_mode(tmp_path, vcm, shift_mv):
    # both inputs sit at vcm_in, so the stand-in's trip moves by a hundredth of vcm_in - 0.6 V
    trials, _ = stand_in_search(tmp_path, 1.3, vcm)
    assert blocks.trip_point(trials) == pytest.approx(1.3 + shift_mv, abs=0.05)


# ota loop gain

def sweep(loop, start=0.1, stop=1e9, points_per_decade=20):
    decades = math.log10(stop / start)
    frequency = [start * 10 ** (k / points_per_decade) for k in range(int(decades * points_per_decade) + 1)]
    return frequency, [loop(2j * math.pi * f) for f in frequency]


UNITY = 2 * math.pi * 5e6


def integrator(s):
    return UNITY / (s + UNITY * 1e-6)


def two_pole(s):
    return integrator(s) / (1 + s / UNITY)


def test_margin_of_an_integrator():
    unity, margin, gain = blocks.loop_margin(*sweep(integrator))
    assert unity == pytest.approx(5e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)
    assert gain == pytest.approx(120, abs=0.5)


def test_margin_of_two_poles():
    # |T| = 1 at w/wu = sqrt((sqrt(5) - 1)/2) = 0.786, margin 90 - atan(0.786)
    unity, margin, _ = blocks.loop_margin(*sweep(two_pole))
    assert unity == pytest.approx(0.786 * 5e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)


def test_margin_inverted_loop_fails():
    frequency, loop = sweep(two_pole)
    with pytest.raises(blocks.BenchError, match="negative-feedback"):
        blocks.loop_margin(frequency, [-value for value in loop])


def test_margin_no_crossing_fails():
    frequency, loop = sweep(two_pole, stop=1e5)
    with pytest.raises(blocks.BenchError, match="never falls"):
        blocks.loop_margin(frequency, loop)


def test_margin_out_of_range_fails():
    # a right-half-plane pole at 1 kHz, 40 dB: phase +89.4 deg at the unity gain, margin 269
    def lead(s):
        return 100 / (1 - s / (2 * math.pi * 1e3))
    with pytest.raises(blocks.BenchError, match="outside -180..180"):
        blocks.loop_margin(*sweep(lead))
    # six poles at 1 kHz, 120 dB: phase -506 deg at the unity gain, margin -326
    def six(s):
        return 1e6 / (1 + s / (2 * math.pi * 1e3)) ** 6
    with pytest.raises(blocks.BenchError, match="outside -180..180"):
        blocks.loop_margin(*sweep(six))


def resonance(f0, q=1000):
    """A pole pair at f0 and a zero pair at 1.3 f0, both of quality q: the phase turns by
    180 deg within one point at each, as a loop break's lc does."""
    w0, w1 = 2 * math.pi * f0, 2 * math.pi * 1.3 * f0
    return lambda s: (1 + s / (q * w1) + (s / w1) ** 2) / (1 + s / (q * w0) + (s / w0) ** 2)


def test_margin_phase_jump_fails():
    peak = resonance(2e3)
    with pytest.raises(blocks.BenchError, match="steps by"):
        blocks.loop_margin(*sweep(lambda s: two_pole(s) * peak(s)))


def test_margin_of_a_smooth_lc_is_kept():
    # the same pair with q 0.5, spread over a decade: no step, and the margin of a fine sweep
    smooth = resonance(2e3, q=0.5)
    def loop(s):
        return two_pole(s) * smooth(s)
    unity, margin, _ = blocks.loop_margin(*sweep(loop))
    fine_unity, fine_margin, _ = blocks.loop_margin(*sweep(loop, points_per_decade=400))
    assert unity == pytest.approx(fine_unity, rel=0.01)
    assert margin == pytest.approx(fine_margin, abs=0.5)
    assert 30 < margin < 90


def test_margin_phase_jump_far_above_unity_is_not_judged():
    # the pair at 200 MHz, more than a decade past the unity gain (3.9 MHz)
    peak = resonance(2e8)
    unity, margin, _ = blocks.loop_margin(*sweep(lambda s: two_pole(s) * peak(s)))
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)


# a two-port at the break: i_y = a v_y + b v_x, i_x = c v_y + d v_x (currents into the circuit);
# its loop gain is (c - b)/(a + 2 b + d)

def ports(loop, s):
    a = s * 1e-12
    b = -s * 2e-14
    d = 1e-5 + s * 1e-12
    return a, b, loop(s) * (a + 2 * b + d) + b, d


def injections(loop, frequency):
    """What benches/ota.sp writes: v(x), v(y) with vi = v(y) - v(x) = 1, and i(vi) with 1 A into x."""
    voltage, current = [], []
    for f in frequency:
        a, b, c, d = ports(loop, 2j * math.pi * f)
        r = -(a + c) / (b + d)
        y = 1 / (1 - r)
        i = -(a + b) / (a + b + c + d)
        voltage.append([f, (r * y).real, (r * y).imag, y.real, y.imag])
        current.append([f, i.real, i.imag])
    return voltage, current


def test_double_injection_known_answer():
    frequency, _ = sweep(two_pole, start=1)
    voltage, current = injections(two_pole, frequency)
    unity, margin, _ = blocks.loop_margin(*blocks.double_injection(voltage, current))
    assert unity == pytest.approx(0.786 * 5e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)
    # the voltage ratio alone is off by the loading of the break
    tv = [-complex(row[1], row[2]) / complex(row[3], row[4]) for row in voltage]
    assert abs(blocks.loop_margin(frequency, tv)[1] - margin) > 2


def test_double_injection_current_sign_matters():
    frequency, _ = sweep(two_pole, start=1)
    voltage, current = injections(two_pole, frequency)
    swapped = [[f, -re, -im] for f, re, im in current]
    try:
        _, margin, _ = blocks.loop_margin(*blocks.double_injection(voltage, swapped))
    except blocks.BenchError:
        return
    assert margin != pytest.approx(90 - math.degrees(math.atan(0.786)), abs=2)


def test_double_injection_unpaired_fails():
    frequency, _ = sweep(two_pole, start=1)
    voltage, current = injections(two_pole, frequency)
    with pytest.raises(blocks.BenchError, match="pair"):
        blocks.double_injection(voltage, current[1:] + current[:1])
    with pytest.raises(blocks.BenchError):
        blocks.double_injection(voltage, current[:-1])


def write_injection(folder, state, loop, start=1):
    frequency, _ = sweep(loop, start=start)
    voltage, current = injections(loop, frequency)
    (folder / f"ota_tv_{state}.txt").write_text("\n".join(
        [" frequency v(x) v(x) v(y) v(y)"] + [" ".join(f"{v:.12e}" for v in row) for row in voltage]) + "\n")
    (folder / f"ota_ti_{state}.txt").write_text("\n".join(
        [" frequency i(vi) i(vi)"] + [" ".join(f"{v:.12e}" for v in row) for row in current]) + "\n")


def write_range(path, gains):
    rows = [f"{0.08 + 0.1 * k} {0.08 + 0.1 * k} {gain} 0" for k, gain in enumerate(gains)]
    path.write_text("\n".join(["vset_v out_v gain_re gain_im"] + rows) + "\n")


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ota_worst_of_either_state(tmp_path, capsys, order):
    loops = [two_pole, integrator]
    for state, index in enumerate(order):
        write_injection(tmp_path, state, loops[index])
    write_range(tmp_path / "ota_range.txt", [1000, 100, 1000] if order == (0, 1) else [1000, 1000, 100])
    assert blocks.main(["ota", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert float(found["pm_deg"]) == pytest.approx(51.8, abs=0.5)
    assert float(found["ugf_mhz"]) == pytest.approx(3.93, rel=0.01)
    assert float(found["gain_min_db"]) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("state", [0, 1])
def test_ota_resonant_state_fails_not_skipped(tmp_path, capsys, state):
    peak = resonance(2e3)
    write_injection(tmp_path, state, lambda s: integrator(s) * peak(s))
    write_injection(tmp_path, 1 - state, two_pole)
    write_range(tmp_path / "ota_range.txt", [1000])
    assert blocks.main(["ota", str(tmp_path)]) == 1
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["ota_tv_0.txt", "ota_ti_0.txt", "ota_tv_1.txt", "ota_ti_1.txt",
                                     "ota_range.txt"])
def test_ota_missing_file(tmp_path, missing):
    for state in (0, 1):
        write_injection(tmp_path, state, two_pole)
    write_range(tmp_path / "ota_range.txt", [1000])
    (tmp_path / missing).unlink()
    assert blocks.main(["ota", str(tmp_path)]) == 1


def test_ota_garbled_injection(tmp_path):
    for state in (0, 1):
        write_injection(tmp_path, state, two_pole)
    write_range(tmp_path / "ota_range.txt", [1000])
    path = tmp_path / "ota_ti_1.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + " 1.0e-3 garbled"
    path.write_text("\n".join(lines) + "\n")
    assert blocks.main(["ota", str(tmp_path)]) == 1


def test_ota_garbled_range(tmp_path):
    for state in (0, 1):
        write_injection(tmp_path, state, two_pole)
    (tmp_path / "ota_range.txt").write_text("vset_v out_v gain_re gain_im\n0.08 0.08 nan-ish 0\n")
    assert blocks.main(["ota", str(tmp_path)]) == 1


# bias start-up

def supply_ramp(when, start=0.1e-6, ramp=1e-6, supply=1.8):
    return supply * min(max((when - start) / ramp, 0.0), 1.0)


def started(when, at, tau=1e-6, current=5e-6):
    return current * (1 - math.exp(-(when - at) / tau)) if when > at else 0.0


def startup_rows(first, second, ramp=1e-6, stop=30e-6, step=10e-9):
    count = int(stop / step)
    return [[k * step, first(k * step), second(k * step), supply_ramp(k * step, ramp=ramp)] for k in range(count + 1)]


def test_settle_known():
    # vdd at 90 % at 1.0 us; 2 % after ln(50) = 3.912 tau from 2 us
    rows = startup_rows(lambda t: started(t, 2e-6), lambda t: started(t, 1e-6))
    settle, first, second = blocks.startup(rows)
    assert settle == pytest.approx(1.0 + 3.912, abs=0.02)
    assert first == pytest.approx(5.0, rel=0.001)


def test_settle_counts_from_the_slow_ramps_90_percent():
    ramp = 20e-6
    rows = startup_rows(lambda t: started(t, 20e-6), lambda t: started(t, 20e-6), ramp=ramp, stop=60e-6)
    settle, _, _ = blocks.startup(rows)
    assert settle == pytest.approx(20.0 + 3.912 - (0.1 + 18.0), abs=0.02)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_worst_branch_in_either_order(slow_first):
    slow, fast = (lambda t: started(t, 5e-6)), (lambda t: started(t, 1e-6))
    rows = startup_rows(slow, fast) if slow_first else startup_rows(fast, slow)
    settle, _, _ = blocks.startup(rows)
    assert settle == pytest.approx(4.0 + 3.912, abs=0.02)


def test_never_started():
    rows = startup_rows(lambda t: 0.0, lambda t: started(t, 1e-6))
    assert blocks.startup(rows)[0] == blocks.NEVER_SETTLED_US


def test_still_moving_at_the_end():
    rows = startup_rows(lambda t: 5e-6 * (1 + 0.1 * math.sin(t / 1e-6)), lambda t: started(t, 1e-6))
    assert blocks.startup(rows)[0] == blocks.NEVER_SETTLED_US


def test_startup_files(tmp_path, capsys):
    rows = startup_rows(lambda t: started(t, 2e-6), lambda t: started(t, 1e-6))
    lines = [" time i(vmc) i(vmo) v(vdd)"] + [" ".join(str(value) for value in row) for row in rows]
    (tmp_path / "startup_wave.txt").write_text("\n".join(lines) + "\n")
    assert blocks.main(["startup", str(tmp_path)]) == 0
    assert "settle_us = 4.91" in capsys.readouterr().out


def test_startup_supply_never_up(tmp_path):
    rows = [[k * 1e-8, 5e-6, 5e-6, 0.0] for k in range(100)]
    with pytest.raises(blocks.BenchError, match="never rises"):
        blocks.startup(rows)


def test_startup_missing(tmp_path):
    assert blocks.main(["startup", str(tmp_path)]) == 1


# dac weights

UNIT_F = 9.5e-15


def dac_caps(units=None, top=20.0, rep=None):
    """Bench capacitances for bits of `units` unit capacitors each (binary by default), one
    terminating unit, `top` units of top-plate parasitic and rep `rep` units beside top's."""
    units = units or [2 ** bit for bit in range(8)]
    found = {f"c{bit}": count * UNIT_F for bit, count in enumerate(units)}
    found["call"] = (sum(units) + 1) * UNIT_F
    found["ctop"] = found["call"] + top * UNIT_F
    found["crep"] = found["ctop"] if rep is None else rep * UNIT_F
    return found


def test_dac_binary_weights_have_no_error():
    found = blocks.dac_figures(dac_caps())
    assert found["weight_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert [found[f"w{bit}"] for bit in range(8)] == pytest.approx([2 ** bit for bit in range(8)])
    assert found["wd"] == pytest.approx(1)
    assert found["unit_ff"] == pytest.approx(9.5)


def test_dac_weight_error_known_answer():
    # bit 3 half a unit large: all plates are 256.5 units, w3 = 8.5 * 256 / 256.5
    units = [2 ** bit for bit in range(8)]
    units[3] = 8.5
    found = blocks.dac_figures(dac_caps(units))
    assert found["w3"] == pytest.approx(8.5 * 256 / 256.5)
    assert found["weight_err_lsb"] == pytest.approx(8.5 * 256 / 256.5 - 8)
    assert found["weight_err_bit"] == 3
    # a low bit counts in LSB both ways: one unit small reads 0.5 LSB short, as a magnitude
    units = [2 ** bit for bit in range(8)]
    units[1] = 1.5
    found = blocks.dac_figures(dac_caps(units))
    assert found["w1"] == pytest.approx(1.5 * 256 / 255.5)
    assert found["weight_err_lsb"] == pytest.approx(2 - 1.5 * 256 / 255.5)


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_dac_worst_bit_in_either_order(order):
    units = [2 ** bit for bit in range(8)]
    units[order[0]] += 0.1
    units[order[1]] -= 0.3
    found = blocks.dac_figures(dac_caps(units))
    assert found["weight_err_bit"] == order[1]
    scale = 256 / (256 - 0.2)
    assert found["weight_err_lsb"] == pytest.approx(2 ** order[1] - (2 ** order[1] - 0.3) * scale)


def test_dac_top_parasitic_and_replica():
    # all plates are 256 units
    found = blocks.dac_figures(dac_caps(top=25.6, rep=256 + 24.6))
    assert found["top_par_pct"] == pytest.approx(10.0)
    assert found["top_par_ff"] == pytest.approx(25.6 * 9.5)
    assert found["ctop_ff"] == pytest.approx((256 + 25.6) * 9.5)
    assert found["crep_ff"] == pytest.approx((256 + 24.6) * 9.5)
    assert found["rep_minus_top_ff"] == pytest.approx(-9.5)


@pytest.mark.parametrize("change", [{"c3": 0.0}, {"call": 1e-15}, {"ctop": 1e-15}, {"crep": 0.0}, {"crep": -1e-12}])
def test_dac_out_of_order_fails(change):
    found = dac_caps()
    found.update(change)
    with pytest.raises(blocks.BenchError):
        blocks.dac_figures(found)


def write_dac_log(folder, found, extra=""):
    lines = ["Circuit: dac bit weights", "Doing analysis at TEMP = 27.000000"]
    lines += [f"{name} = {value:.6E}" for name, value in found.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def test_dac_files(tmp_path, capsys):
    units = [2 ** bit for bit in range(8)]
    units[7] = 127
    write_dac_log(tmp_path, dac_caps(units))
    assert blocks.main(["dac", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # call is 255 units: w7 = 127 * 256 / 255, half an LSB short
    assert float(out["weight_err_lsb"]) == pytest.approx(128 - 127 * 256 / 255, rel=1e-4)
    assert out["weight_err_bit"] == "7"


@pytest.mark.parametrize("drop", ["c0", "c7", "call", "ctop", "crep"])
def test_dac_missing_figure(tmp_path, drop):
    found = dac_caps()
    del found[drop]
    write_dac_log(tmp_path, found)
    assert blocks.main(["dac", str(tmp_path)]) == 1


@pytest.mark.parametrize("garbled", ["c4 = 1.2e-13x\n", "call = nan\n"])
def test_dac_garbled_figure(tmp_path, garbled):
    write_dac_log(tmp_path, dac_caps(), garbled)
    assert blocks.main(["dac", str(tmp_path)]) == 1


def test_dac_missing_log(tmp_path):
    assert blocks.main(["dac", str(tmp_path)]) == 1
