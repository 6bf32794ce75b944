"""Codes, DC error, code and analog steps, generator start and steps, the held top - rep (ngspice wrdata files),
and the integrator's capacitor ratio (its ac figures and extracted netlist)."""

import argparse
import bisect
import math
import os
import re
import sys

BITS = ["c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"]
CONVERSION_S = 1.0e-6
CODE_READ_DELAY_S = 50e-9
FIRST_CONVERSIONS = 12
CS_OVER_CI = 6 / 256
SETTLE_LSB = 0.1
HOLD_READ_S = 5e-9
HOLD_MIN_S = 20e-9
HOLD_CONVERSIONS = 3
STEP_CONVERSIONS = 30
RATIO_FIGURES = ("a_f", "b_f", "c_f", "d_f", "e_f", "unit_f")
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
STRAYS = (("cl", "vg"), ("cl", "cr"), ("co", "vg"), ("co", "cr"), ("out", "vg"), ("out", "cr"))


class WaveError(Exception):
    """The waveform file is missing, garbled or does not hold what the measurement needs."""


def column_name(header):
    name = header.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]


def read_wave(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by short name."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = [column_name(field) for field in lines[0]]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is {names[0]!r}, not time")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def need(wave, *names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise WaveError("waveform lacks " + ", ".join(missing))


def value_at(wave, name, when):
    time = wave["time"]
    values = wave[name]
    if when < time[0] or when > time[-1]:
        raise WaveError(f"{name} asked at {when:.3e} s, outside the run")
    index = bisect.bisect_left(time, when)
    if time[index] == when or index == 0:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def edges(wave, name, rising):
    """Times at which a logic waveform crosses half the supply, in one direction."""
    need(wave, name, "vdd")
    time, values, supply = wave["time"], wave[name], wave["vdd"]
    found = []
    for index in range(1, len(time)):
        threshold0 = supply[index - 1] / 2
        threshold1 = supply[index] / 2
        before = values[index - 1] - threshold0
        after = values[index] - threshold1
        crossed = before < 0 <= after if rising else before >= 0 > after
        if crossed and supply[index] > 0.5:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def edge_start(wave, name, when):
    """Where the edge of a logic waveform that crosses half the supply at `when` begins: the
    last sample before `when` at which it still sat within 10 % of the supply of the level it
    left."""
    need(wave, name, "vdd")
    time, values, supply = wave["time"], wave[name], wave["vdd"]
    for k in range(len(time) - 1, -1, -1):
        if time[k] >= when:
            continue
        rest = 0.0 if values[k] < supply[k] / 2 else supply[k]
        if abs(values[k] - rest) <= 0.1 * supply[k]:
            return time[k]
    raise WaveError(f"{name}: no sample at rest before its edge at {when:.4g} s")


def code_at(wave, when):
    need(wave, *BITS)
    supply = value_at(wave, "vdd", when)
    code = 0
    for bit in BITS:
        code = 2 * code + (1 if value_at(wave, bit, when) > supply / 2 else 0)
    return code


def conversions(wave):
    """One row a conversion: sampling instant, code and done read at the next ph0."""
    need(wave, "smpt", "done", *BITS)
    rows = []
    for sampled in edges(wave, "smpt", rising=False):
        closes = sampled - 0.15 * CONVERSION_S + CONVERSION_S
        read = closes + CODE_READ_DELAY_S
        if read > wave["time"][-1]:
            break
        supply = value_at(wave, "vdd", read)
        rows.append({
            "sampled": sampled,
            "code": code_at(wave, read),
            "done": value_at(wave, "done", read) > supply / 2,
        })
    return rows


def dc_error(wave, levels=8):
    """Worst |code - floor(256 vin / vref)| over the conversions that raised done."""
    need(wave, "vin_src", "vref_src")
    rows = [row for row in conversions(wave) if row["done"]]
    if len(rows) < levels:
        raise WaveError(f"{len(rows)} conversions with done, {levels} needed")
    worst = 0
    report = []
    for row in rows[:levels]:
        vin = value_at(wave, "vin_src", row["sampled"])
        vref = value_at(wave, "vref_src", row["sampled"])
        if vref <= 0:
            raise WaveError("reference not up at a sampling instant")
        ideal = math.floor(256 * vin / vref)
        error = abs(row["code"] - ideal)
        worst = max(worst, error)
        report.append((row["sampled"], vin, ideal, row["code"]))
    return worst, report


def code_steps(rows, count=FIRST_CONVERSIONS):
    """Differences of the first `count` codes that carry done; preamble codes are skipped."""
    codes = [row["code"] for row in rows if row["done"]]
    if len(codes) < count:
        raise WaveError(f"{len(codes)} conversions with done, {count} needed")
    codes = codes[:count]
    steps = [later - earlier for earlier, later in zip(codes, codes[1:])]
    return min(steps), max(steps), sum(steps) / len(steps), codes


def lsb_at(wave, when):
    need(wave, "vref")
    vref = value_at(wave, "vref", when)
    if vref <= 0:
        raise WaveError(f"reference not up at {when:.3e} s")
    return vref / 256


def analog_steps(wave, rows, count=FIRST_CONVERSIONS):
    """vtri at the sampling instants of the first `count` conversions with done, and its
    differences in codes of vref/256."""
    need(wave, "vtri")
    instants = [row["sampled"] for row in rows if row["done"]]
    if len(instants) < count:
        raise WaveError(f"{len(instants)} conversions with done, {count} needed")
    levels = [value_at(wave, "vtri", when) / lsb_at(wave, when) for when in instants[:count]]
    steps = [later - earlier for earlier, later in zip(levels, levels[1:])]
    return min(steps), max(steps), steps, levels


def start_level(wave):
    """vtri in codes at the sampling instant of c0, the second sample after irst falls;
    vstart when irst falls; each generator tap's settling to 0.1 LSB after vref reaches
    90 %, judged against its value when gen_en rises."""
    need(wave, "irst", "gen_en", "vtri", "vstart", "vcmw", "vcmi", "vref")
    released = edges(wave, "irst", rising=False)
    woken = edges(wave, "gen_en", rising=True)
    if len(released) != 1 or len(woken) != 1:
        raise WaveError(f"{len(woken)} rises of gen_en and {len(released)} falls of irst, one each needed")
    instants = [when for when in edges(wave, "smpt", rising=False) if when > released[0]]
    if len(instants) < 2:
        raise WaveError(f"{len(instants)} samples after irst falls, 2 needed")
    c0 = instants[1]
    figures = {
        "start_code": value_at(wave, "vtri", c0) / lsb_at(wave, c0),
        "vstart_mv": 1000 * value_at(wave, "vstart", released[0]),
    }
    # the taps are judged up to where gen_en's edge begins: the edge itself couples into them
    quiet = edge_start(wave, "gen_en", woken[0])
    time, vref = wave["time"], wave["vref"]
    final = value_at(wave, "vref", quiet)
    rise = next((t for t, v in zip(time, vref) if v >= 0.9 * final), None)
    if rise is None or rise >= quiet:
        raise WaveError("vref does not reach 90 % before gen_en rises")
    band = SETTLE_LSB * final / 256
    worst = 0.0
    for tap in ("vcmi", "vcmw", "vstart"):
        settled = value_at(wave, tap, quiet)
        last_out = rise
        for when, level in zip(time, wave[tap]):
            if rise <= when <= quiet and abs(level - settled) > band:
                last_out = when
        figures[f"settle_{tap}_us"] = (last_out - rise) * 1e6
        worst = max(worst, last_out - rise)
    figures["settle_us"] = worst * 1e6
    return figures


def generator_steps(wave, up=6, down=6):
    """Analog steps of the integrator: vtri between the sampling instants around each p1
    pulse, signed by dir at that pulse, in codes; `up` steps up then `down` steps down.
    walk_code is the settled walk: vcmw at each p1's end is taken back to its rest value
    (at the first sample, before any p1), as it is over a whole period."""
    need(wave, "smpt", "p1", "dir", "vtri", "vcmw", "vref")
    instants = edges(wave, "smpt", rising=False)
    pulses = list(zip(edges(wave, "p1", rising=True), edges(wave, "p1", rising=False)))
    if not instants or not pulses or pulses[0][0] < instants[0]:
        raise WaveError("no sample before the first p1")
    rest = value_at(wave, "vcmw", instants[0])
    steps, directions, vcmw_p1 = [], [], []
    for start, end in pulses:
        before = [when for when in instants if when < start]
        after = [when for when in instants if when > end]
        if not after:
            break
        a, b = before[-1], after[0]
        if b < a + 0.5 * CONVERSION_S or b > a + 1.5 * CONVERSION_S:
            raise WaveError(f"samples around the p1 at {start:.3e} s are not one conversion apart")
        supply = value_at(wave, "vdd", start)
        directions.append(1 if value_at(wave, "dir", start) > supply / 2 else -1)
        steps.append((value_at(wave, "vtri", b) - value_at(wave, "vtri", a)) / lsb_at(wave, b))
        vcmw_p1.append(value_at(wave, "vcmw", end))
    if directions != [1] * up + [-1] * down:
        raise WaveError(f"steps run {directions}, {up} up then {down} down needed")
    lsb = lsb_at(wave, instants[0])
    ups = [step for step, sign in zip(steps, directions) if sign > 0]
    downs = [step for step, sign in zip(steps, directions) if sign < 0]
    up_code = sum(ups) / len(ups)
    down_code = sum(downs) / len(downs)
    walk_raw = (up_code + down_code) / 2
    offset = sum(vcmw_p1) / len(vcmw_p1) - rest
    return {
        "step_min_code": min(abs(step) for step in steps),
        "step_max_code": max(abs(step) for step in steps),
        "up_code": up_code,
        "down_code": down_code,
        "turn_up_code": ups[-1],
        "turn_down_code": -downs[0],
        "walk_raw_code": walk_raw,
        "walk_code": walk_raw + CS_OVER_CI * offset / lsb,
        "vcmw_pump_mv": 1000 * offset,
    }, steps


def held_top_rep(wave, least=HOLD_CONVERSIONS):
    """top - rep a conversion after the top and rep switches have opened: read 5 ns before smp
    falls (the bottom plates leave vs), which must come 20 ns or more after smpt falls, in LSB
    of vref/256; vcm at the sampling instant (smpt falling)."""
    need(wave, "smp", "top", "rep", "vcm")
    released = edges(wave, "smp", rising=False)
    rows = []
    for sampled in edges(wave, "smpt", rising=False):
        later = [when for when in released if when > sampled]
        if not later:
            if sampled + CONVERSION_S / 2 > wave["time"][-1]:
                break
            raise WaveError(f"no fall of smp after the sample at {sampled:.3e} s")
        gap = later[0] - sampled
        if gap < HOLD_MIN_S or gap > CONVERSION_S / 2:
            raise WaveError(f"smp falls {gap * 1e9:.1f} ns after smpt at {sampled:.3e} s")
        read = later[0] - HOLD_READ_S
        held = value_at(wave, "top", read) - value_at(wave, "rep", read)
        rows.append({
            "sampled": sampled,
            "vcm": value_at(wave, "vcm", sampled),
            "held_mv": 1000 * held,
            "held_lsb": held / lsb_at(wave, read),
        })
    if len(rows) < least:
        raise WaveError(f"{len(rows)} samples held, {least} needed")
    worst = max(rows, key=lambda row: abs(row["held_lsb"]))
    figures = {
        "toprep_lsb": abs(worst["held_lsb"]),
        "toprep_mv": worst["held_mv"],
        "vcm_min_v": min(row["vcm"] for row in rows),
        "vcm_max_v": max(row["vcm"] for row in rows),
    }
    return figures, rows


def step_codes(wave, count=STEP_CONVERSIONS):
    """Each of the first `count` conversions with done against floor(256 vin / vref), vin and
    vcm at its sampling instant; the number of codes that are not exactly the ideal one."""
    need(wave, "vin_src", "vref_src", "vcm")
    rows = [row for row in conversions(wave) if row["done"]]
    if len(rows) < count:
        raise WaveError(f"{len(rows)} conversions with done, {count} needed")
    report = []
    for row in rows[:count]:
        sampled = row["sampled"]
        vin = value_at(wave, "vin_src", sampled)
        vref = value_at(wave, "vref_src", sampled)
        if not 0 <= vin < vref:
            raise WaveError(f"vin {vin:.5f} V at {sampled:.3e} s is outside 0 to vref")
        report.append({
            "sampled": sampled,
            "vin": vin,
            "ideal": math.floor(256 * vin / vref),
            "code": row["code"],
            "vcm": value_at(wave, "vcm", sampled),
        })
    figures = {
        "codes_wrong": sum(1 for row in report if row["code"] != row["ideal"]),
        "vcm_min_v": min(row["vcm"] for row in report),
        "vcm_max_v": max(row["vcm"] for row in report),
    }
    return figures, report


def read_figures(path, names=RATIO_FIGURES):
    """name value lines, each name once; every one of names must be there."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] in found:
                raise WaveError(f"{path}:{number}: expected one new name and a value")
            try:
                found[fields[0]] = float(fields[1])
            except ValueError as error:
                raise WaveError(f"{path}:{number}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveError(f"{path} lacks " + ", ".join(missing))
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", word.lower())
    if not match:
        raise WaveError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def cell_parts(path, cell="scint"):
    """MIM units by (top, bottom) net and capacitance by net pair in one subcircuit of a netlist."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    units, pairs, inside, seen = {}, {}, False, False
    with open(path) as handle:
        for line in handle:
            fields = line.lower().split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                inside = fields[1] == cell
                seen = seen or inside
            elif fields[0] == ".ends":
                inside = False
            elif inside and fields[0].startswith("x") and MIM in fields:
                key = tuple(fields[1:3])
                units[key] = units.get(key, 0) + 1
            elif inside and fields[0].startswith("c") and len(fields) >= 4:
                key = tuple(sorted(fields[1:3]))
                pairs[key] = pairs.get(key, 0.0) + spice_number(fields[3])
    if not seen:
        raise WaveError(f"{path} holds no subcircuit {cell}")
    return units, pairs


def step_ratio(figures, units, pairs):
    """256 Cs/Ci as the integrator uses them, over one clock: cs is the charge a volt on cl puts
    into vg in p2 (run a, cl following vref, less run b, cl held, which is vref's own wiring)
    less what it puts in directly in p1 (run d less run e, cr on vcmw), which cl's swing back
    takes out again each clock; ci is the charge a volt on out puts into vg (run c). Beside it
    the same figure from the netlist's units and strays: cl-vg couples straight into vg and
    cancels over a clock, so only cl-cr counts with cs."""
    p2 = figures["a_f"] - figures["b_f"]
    direct = figures["d_f"] - figures["e_f"]
    cs = p2 - direct
    ci = figures["c_f"]
    unit = figures["unit_f"]
    if min(cs, ci, unit) <= 0 or direct < 0:
        raise WaveError(f"capacitances must be positive: cs {cs:.4g}, direct {direct:.4g}, ci {ci:.4g},"
                        f" unit {unit:.4g} F")
    cs_units = units.get(("cr", "cl"), 0)
    ci_units = units.get(("vg", "co"), 0)
    if not cs_units or not ci_units:
        raise WaveError(f"the netlist has {cs_units} cs units (cr, cl) and {ci_units} ci units (vg, co)")
    strays = {f"{a}_{b}_ff": 1e15 * pairs.get(tuple(sorted((a, b))), 0.0) for a, b in STRAYS}
    cs_parts = cs_units * unit * 1e15 + strays["cl_cr_ff"]
    ci_parts = ci_units * unit * 1e15 + sum(strays[f"{a}_{b}_ff"] for a in ("co", "out") for b in ("vg", "cr"))
    return {
        "step_code": 256 * cs / ci,
        "cs_ff": 1e15 * cs,
        "cs_p2_ff": 1e15 * p2,
        "cs_direct_ff": 1e15 * direct,
        "ci_ff": 1e15 * ci,
        "vref_ff": 1e15 * figures["b_f"],
        "unit_ff": 1e15 * unit,
        "cs_units": cs_units,
        "ci_units": ci_units,
        **strays,
        "step_parts_code": 256 * cs_parts / ci_parts,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "tri", "start", "gen_step", "sampler_hold", "dc_steps", "scint_ratio"])
    parser.add_argument("wave", nargs="?", help="wrdata file (default: BENCH_wave.txt in $SIGNOFF_DIR; "
                        "scint_ratio: scint_ratio.txt)")
    parser.add_argument("--netlist", help="scint_ratio: the netlist simulated (default: $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if args.bench == "scint_ratio":
            netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
            if not netlist:
                raise WaveError("no netlist: give --netlist or set $SIGNOFF_NETLIST")
            figures = read_figures(args.wave or os.path.join(folder, "scint_ratio.txt"))
            parts = step_ratio(figures, *cell_parts(netlist))
            print(f"cs {parts['cs_units']} units, ci {parts['ci_units']} units of {parts['unit_ff']:.4f} fF; "
                  f"cs {parts['cs_ff']:.3f} fF a clock ({parts['cs_p2_ff']:.3f} in p2 less {parts['cs_direct_ff']:.3f} "
                  f"straight into vg in p1), ci {parts['ci_ff']:.3f} fF, vref's wiring {parts['vref_ff']:.4f} fF")
            print("strays (fF): " + ", ".join(f"{a}-{b} {parts[f'{a}_{b}_ff']:.4f}" for a, b in STRAYS))
            for name, value in parts.items():
                print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")
            return 0
        wave = read_wave(args.wave or os.path.join(folder, f"{args.bench}_wave.txt"))
        if args.bench == "dc":
            worst, report = dc_error(wave)
            for sampled, vin, ideal, code in report:
                print(f"sampled at {sampled * 1e6:.3f} us: vin {vin:.5f} V, ideal {ideal}, code {code}")
            print(f"err_lsb = {worst}")
        elif args.bench == "tri":
            rows = conversions(wave)
            need(wave, "vcm", "vcmw", "vcmi", "vtri")
            for number, row in enumerate(rows):
                sampled = row["sampled"]
                print(f"conversion {number} sampled at {sampled * 1e6:.3f} us: "
                      f"vcm {value_at(wave, 'vcm', sampled):.5f} V, vcmw {value_at(wave, 'vcmw', sampled):.5f} V, "
                      f"vcmi {value_at(wave, 'vcmi', sampled):.5f} V, "
                      f"vtri {value_at(wave, 'vtri', sampled):.5f} V, code {row['code']}, done {int(row['done'])}")
            low, high, mean, codes = code_steps(rows)
            print("codes c0 to c11: " + " ".join(str(code) for code in codes))
            print(f"step_min = {low}")
            print(f"step_max = {high}")
            print(f"step_mean = {mean:.4f}")
            print(f"start_code = {codes[0]}")
            alow, ahigh, asteps, levels = analog_steps(wave, rows)
            print("analog steps c0 to c11: " + " ".join(f"{step:.3f}" for step in asteps))
            print(f"start_level = {levels[0]:.4f}")
            print(f"astep_min = {alow:.4f}")
            print(f"astep_max = {ahigh:.4f}")
        elif args.bench == "start":
            for name, value in start_level(wave).items():
                print(f"{name} = {value:.4f}")
        elif args.bench == "sampler_hold":
            figures, rows = held_top_rep(wave)
            for number, row in enumerate(rows):
                print(f"conversion {number} sampled at {row['sampled'] * 1e6:.3f} us: vcm {row['vcm']:.4f} V, "
                      f"top - rep held {row['held_mv']:+.3f} mV ({row['held_lsb']:+.4f} LSB)")
            print(f"toprep_lsb = {figures['toprep_lsb']:.4f}")
            print(f"toprep_mv = {figures['toprep_mv']:.4f}")
            print(f"vcm_min_v = {figures['vcm_min_v']:.4f}")
            print(f"vcm_max_v = {figures['vcm_max_v']:.4f}")
        elif args.bench == "dc_steps":
            figures, report = step_codes(wave)
            for number, row in enumerate(report):
                mark = "" if row["code"] == row["ideal"] else "  wrong"
                print(f"conversion {number} sampled at {row['sampled'] * 1e6:.3f} us: vin {row['vin']:.5f} V, "
                      f"ideal {row['ideal']}, code {row['code']}, vcm {row['vcm']:.4f} V{mark}")
            print(f"codes_wrong = {figures['codes_wrong']}")
            print(f"vcm_min_v = {figures['vcm_min_v']:.4f}")
            print(f"vcm_max_v = {figures['vcm_max_v']:.4f}")
        else:
            figures, steps = generator_steps(wave)
            print("steps: " + " ".join(f"{step:.4f}" for step in steps))
            for name, value in figures.items():
                print(f"{name} = {value:.5f}")
    except WaveError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
