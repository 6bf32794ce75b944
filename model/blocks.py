"""Figures of the block benches: comparator trip point, OTA loop gain, bias start-up, DAC weights."""

import argparse
import cmath
import math
import os
import sys

SEARCH_RESOLUTION_MV = 0.08
LOW_PHASE_DEG = 90.0
JUMP_DEG = 90.0
JUMP_SPAN = 10.0
SETTLE_BAND = 0.02
SETTLED_TAIL = 0.2
STARTED_A = 1e-6
NEVER_SETTLED_US = 999


class BenchError(Exception):
    """A bench output is missing, garbled or does not hold what the figure needs."""


def read_table(path, columns):
    """Rows of numbers under a one-line header, each row `columns` wide."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    if len(lines[0]) != columns:
        raise BenchError(f"{path}: header has {len(lines[0])} names, {columns} expected")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != columns:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {error}") from None
    return rows


# comparator

def trip_point(trials):
    """Input (mV) at which the decision turns high, from (vd_mv, out_v, vdd_v) trials."""
    if len(trials) < 2:
        raise BenchError("fewer than two trials")
    high = [vd for vd, out, supply in trials if out > supply / 2]
    low = [vd for vd, out, supply in trials if out <= supply / 2]
    if not high or not low:
        raise BenchError("every trial decided alike: the trip point is outside the search window")
    below, above = max(low), min(high)
    if below >= above:
        raise BenchError(f"decisions are not monotonic: low at {below} mV, high at {above} mV")
    if above - below > SEARCH_RESOLUTION_MV:
        raise BenchError(f"search left a bracket of {above - below:.4f} mV")
    return (below + above) / 2


# ota

def unwrapped_degrees(values):
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def loop_margin(frequency, loop):
    """Unity-gain frequency (Hz), phase margin (deg) and lowest-frequency gain (dB) of a loop gain.
    The phase must not step by more than JUMP_DEG between points up to a decade past the unity
    gain, and the margin must lie within -180..180 deg."""
    if len(frequency) < 2 or len(frequency) != len(loop):
        raise BenchError("loop gain needs two or more points")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BenchError("frequencies do not rise")
    if any(not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0 for value in loop):
        raise BenchError("a loop gain point is zero or not a number")
    phase = unwrapped_degrees(loop)
    if abs(phase[0]) >= LOW_PHASE_DEG:
        raise BenchError(f"loop phase {phase[0]:.1f} deg at the lowest frequency: not a negative-feedback loop")
    magnitude = [abs(value) for value in loop]
    for index in range(1, len(loop)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            break
    else:
        raise BenchError("loop gain never falls through 1")
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = g0 / (g0 - g1)
    unity = math.exp(f0 + share * (f1 - f0))
    for point in range(1, len(loop)):
        if frequency[point - 1] > JUMP_SPAN * unity:
            break
        step = phase[point] - phase[point - 1]
        if abs(step) > JUMP_DEG:
            raise BenchError(f"loop phase steps by {step:.1f} deg between {frequency[point - 1]:.4g} and "
                             f"{frequency[point]:.4g} Hz: a resonance or a break that does not hold")
    margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    if not -180 <= margin <= 180:
        raise BenchError(f"phase margin {margin:.2f} deg is outside -180..180 deg")
    return unity, margin, 20 * math.log10(magnitude[0])


def double_injection(voltage_rows, current_rows):
    """Loop gain from a voltage and a current injection at one point (Middlebrook): rows of
    (f, x re, x im, y re, y im) with vi = v(y) - v(x) = 1, and of (f, i(vi) re, i(vi) im) with 1 A
    into x. Tv = -v(x)/v(y), Ti = i into x's side over i into y's = -(1 + i(vi))/i(vi),
    T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    if len(voltage_rows) != len(current_rows):
        raise BenchError(f"{len(voltage_rows)} voltage and {len(current_rows)} current injection points")
    frequency, loop = [], []
    for (f, xr, xi, yr, yi), (g, ir, ii) in zip(voltage_rows, current_rows):
        if f != g:
            raise BenchError(f"injections at {f:.6g} and {g:.6g} Hz do not pair")
        x, y, i = complex(xr, xi), complex(yr, yi), complex(ir, ii)
        if y == 0 or i == 0:
            raise BenchError(f"no response to an injection at {f:.6g} Hz")
        tv, ti = -x / y, -(1 + i) / i
        if tv + ti + 2 == 0:
            raise BenchError(f"injections at {f:.6g} Hz give no loop gain")
        frequency.append(f)
        loop.append((tv * ti - 1) / (tv + ti + 2))
    return frequency, loop


def read_injection(folder, state):
    voltage = read_table(os.path.join(folder, f"ota_tv_{state}.txt"), 5)
    current = read_table(os.path.join(folder, f"ota_ti_{state}.txt"), 3)
    return double_injection(voltage, current)


def open_loop_gain(rows):
    """Lowest gain (dB) over (vset_v, out_v, gain_re, gain_im) rows."""
    if not rows:
        raise BenchError("no gain points")
    gains = [20 * math.log10(abs(complex(re, im))) for _, _, re, im in rows if (re, im) != (0, 0)]
    if len(gains) != len(rows):
        raise BenchError("a gain point is zero")
    return min(gains)


# bias

def rising_time(time, values, level):
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise BenchError(f"never rises through {level:.4g}")


def settle_after(time, current, start):
    """Seconds from `start` until `current` stays within 2 % of its final value; None if it has not
    started, or is still outside that band in the last fifth of the run after `start`."""
    final = current[-1]
    if abs(final) < STARTED_A:
        return None
    band = SETTLE_BAND * abs(final)
    outside = [when for when, value in zip(time, current) if abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last > time[-1] - SETTLED_TAIL * (time[-1] - start):
        return None
    return max(0.0, last - start)


def startup(rows):
    """Settling time (us) of both bias currents after vdd reaches 90 %, and the currents (uA)."""
    if len(rows) < 3:
        raise BenchError("fewer than three time points")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError("time does not rise")
    supply = [row[3] for row in rows]
    start = rising_time(time, supply, 0.9 * supply[-1])
    settled = [settle_after(time, [row[column] for row in rows], start) for column in (1, 2)]
    worst = NEVER_SETTLED_US if None in settled else max(settled) * 1e6
    return worst, rows[-1][1] * 1e6, rows[-1][2] * 1e6


# dac

DAC_CAPS = [f"c{bit}" for bit in range(8)] + ["call", "ctop", "crep"]


def dac_figures(caps):
    """From benches/model/dac_weights.sp's capacitances (F): the weights w_k = c_k / (call / 256),
    the largest |w_k - 2^k| (LSB) and its bit, top's parasitic ctop - call as a share of all
    plates (%) and in fF, and rep's whole capacitance beside top's (fF)."""
    from model import params
    missing = [name for name in DAC_CAPS if name not in caps]
    if missing:
        raise BenchError("no " + ", ".join(missing))
    if not caps["crep"] > 0:
        raise BenchError(f"crep {caps['crep']:.4g} F is not a capacitance")
    try:
        weights, unit = params.dac_weights(caps)
    except params.ParamsError as error:
        raise BenchError(str(error)) from None
    errors = [weights[f"w{bit}"] - 2 ** bit for bit in range(8)]
    worst = max(range(8), key=lambda bit: abs(errors[bit]))
    found = {f"w{bit}": weights[f"w{bit}"] for bit in range(8)}
    found.update({
        "wd": weights["wd"],
        "weight_err_lsb": abs(errors[worst]),
        "weight_err_bit": worst,
        "unit_ff": unit * 1e15,
        "top_par_pct": 100 * (caps["ctop"] - caps["call"]) / caps["call"],
        "top_par_ff": (caps["ctop"] - caps["call"]) * 1e15,
        "ctop_ff": caps["ctop"] * 1e15,
        "crep_ff": caps["crep"] * 1e15,
        "rep_minus_top_ff": (caps["crep"] - caps["ctop"]) * 1e15,
    })
    return found


def read_dac_caps(path):
    """`name = number` lines of the bench's output, each of DAC_CAPS a finite number."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    caps = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) != 2 or fields[0].strip() not in DAC_CAPS:
                continue
            try:
                value = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: {line.strip()!r} is not a finite number")
            caps[fields[0].strip()] = value
    missing = [name for name in DAC_CAPS if name not in caps]
    if missing:
        raise BenchError(f"{path}: no " + ", ".join(missing))
    return caps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["offset", "ota", "startup", "dac"])
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.bench == "offset":
            trials = read_table(os.path.join(folder, "offset_trials.txt"), 3)
            print(f"offset_mv = {trip_point(trials):.5f}")
        elif args.bench == "ota":
            margins = []
            for state, name in ((0, "integrating"), (1, "unity-gain reset")):
                unity, margin, gain = loop_margin(*read_injection(folder, state))
                print(f"irst {state} ({name}): unity gain at {unity / 1e6:.3f} MHz, margin {margin:.2f} deg, "
                      f"low-frequency gain {gain:.1f} dB")
                margins.append((unity, margin, gain))
            points = read_table(os.path.join(folder, "ota_range.txt"), 4)
            lowest = open_loop_gain(points)
            for vset, out, re, im in points:
                print(f"out {out:.4f} V: open-loop gain {20 * math.log10(abs(complex(re, im))):.2f} dB")
            print(f"pm_deg = {min(margin for _, margin, _ in margins):.3f}")
            print(f"ugf_mhz = {min(unity for unity, _, _ in margins) / 1e6:.4f}")
            print(f"gain_db = {min(gain for _, _, gain in margins):.3f}")
            print(f"gain_min_db = {lowest:.3f}")
        elif args.bench == "dac":
            found = dac_figures(read_dac_caps(os.path.join(folder, "run.log")))
            for name, value in found.items():
                print(f"{name} = {value:.6g}")
        else:
            settle, icmp, iota = startup(read_table(os.path.join(folder, "startup_wave.txt"), 4))
            print(f"settle_us = {settle:.4f}")
            print(f"icmp_ua = {icmp:.4f}")
            print(f"iota_ua = {iota:.4f}")
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
