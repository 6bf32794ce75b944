import math
import pathlib
import shutil
import subprocess

import pytest

from model import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent


# comparator trip search

def search(trip_mv, supply=1.8, inverted=False, halvings=11):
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
    assert blocks.trip_point(search(trip)) == pytest.approx(trip, abs=0.02)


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


def test_trip_point_short_search_fails():
    with pytest.raises(blocks.BenchError, match="bracket"):
        blocks.trip_point(search(1.3, halvings=4))


def test_offset_files(tmp_path, capsys):
    lines = ["vd_mv out_v vdd_v"] + [f"{vd} {out} {supply}" for vd, out, supply in search(-2.4)]
    (tmp_path / "offset_trials.txt").write_text("\n".join(lines) + "\n")
    assert blocks.main(["offset", str(tmp_path)]) == 0
    figure = float(capsys.readouterr().out.split("offset_mv = ")[1])
    assert figure == pytest.approx(-2.4, abs=0.02)


@pytest.mark.parametrize("text", ["", "vd_mv out_v vdd_v\n", "vd_mv out_v vdd_v\n0.1 1.8\n",
                                  "vd_mv out_v vdd_v\n0.1 x 1.8\n0.2 0 1.8\n"])
def test_offset_garbled(tmp_path, text):
    (tmp_path / "offset_trials.txt").write_text(text)
    assert blocks.main(["offset", str(tmp_path)]) == 1


def test_offset_missing(tmp_path):
    assert blocks.main(["offset", str(tmp_path)]) == 1


STAND_IN = """.param vdd=1.8
* stand-in comparator for the search's own test: trips at vd = {trip}
.subckt comparator inp inn cmpclk ib out vdd vss
rib ib vss 10k
bout out vss v = v(vdd,vss)*(1 + tanh((v(inp,inn) - {trip})*2e5))/2
.ends
"""


@pytest.mark.parametrize("trip_mv", [1.3, -3.1])
def test_offset_deck_search(tmp_path, trip_mv):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = (ROOT / "benches/offset.sp").read_text().splitlines()
    text = "\n".join([deck[0], STAND_IN.format(trip=trip_mv / 1000)] + deck[1:]) + "\n"
    (tmp_path / "run.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    trials = blocks.read_table(tmp_path / "offset_trials.txt", 3)
    assert len(trials) == 11
    assert blocks.trip_point(trials) == pytest.approx(trip_mv, abs=0.03)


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


def write_loop(path, frequency, loop):
    rows = [f"{f} {value.real} {value.imag}" for f, value in zip(frequency, loop)]
    path.write_text("\n".join([" frequency loop loop"] + rows) + "\n")


def write_range(path, gains):
    rows = [f"{0.08 + 0.1 * k} {0.08 + 0.1 * k} {gain} 0" for k, gain in enumerate(gains)]
    path.write_text("\n".join(["vset_v out_v gain_re gain_im"] + rows) + "\n")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ota_worst_of_either_state(tmp_path, capsys, order):
    loops = [two_pole, integrator]
    for state, index in enumerate(order):
        write_loop(tmp_path / f"ota_loop_{state}.txt", *sweep(loops[index]))
    write_range(tmp_path / "ota_range.txt", [1000, 100, 1000] if order == (0, 1) else [1000, 1000, 100])
    assert blocks.main(["ota", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["pm_deg"]) == pytest.approx(51.8, abs=0.5)
    assert float(figures["ugf_mhz"]) == pytest.approx(3.93, rel=0.01)
    assert float(figures["gain_min_db"]) == pytest.approx(40.0, abs=0.01)


def test_ota_missing_state(tmp_path):
    write_loop(tmp_path / "ota_loop_0.txt", *sweep(two_pole))
    write_range(tmp_path / "ota_range.txt", [1000])
    assert blocks.main(["ota", str(tmp_path)]) == 1


def test_ota_garbled_range(tmp_path):
    for state in (0, 1):
        write_loop(tmp_path / f"ota_loop_{state}.txt", *sweep(two_pole))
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
