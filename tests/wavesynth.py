"""Synthetic whole-circuit waveforms for the measurement tests."""

EDGE = 200e-12
VDD = 1.8


def logic(times_high, start, stop):
    """Piecewise-linear points of a logic signal that is high over each (rise, fall) pair."""
    points = [(start, 0.0)]
    for rise, fall in times_high:
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    points.append((stop, points[-1][1]))
    return points


def sample(points, when):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def write_wave(path, results, vin=None, vref=1.2, first=5.3e-6, extra=2e-7, vtri=None, vcm=None):
    """results: (code, done) a conversion; the code appears at the ph0 that ends it.
    vtri: the triangle's level a conversion, held from its start (default: the input).
    vcm: its level a conversion, held from its start (default: 0.6 V)."""
    count = len(results)
    stop = first + count * 1e-6 + extra
    smpt = logic([(first + k * 1e-6, first + k * 1e-6 + 150e-9) for k in range(count)], 0.0, stop)
    done = logic([(first + (k + 1) * 1e-6, first + (k + 1) * 1e-6 + 100e-9)
                  for k, (_, flag) in enumerate(results) if flag], 0.0, stop)
    bits = []
    for bit in range(7, -1, -1):
        high = []
        for k, (code, _) in enumerate(results):
            if code >> bit & 1:
                end = first + (k + 2) * 1e-6 if k + 1 < count else stop
                high.append((first + (k + 1) * 1e-6, end - 1e-9))
        bits.append(logic(high, 0.0, stop))
    grid = sorted({round(t, 13) for series in [smpt, done] + bits for t, _ in series}
                  | {round(k * 5e-9, 13) for k in range(int(stop / 5e-9) + 1)})
    names = ["time", "v(vdd)", "v(vin_src)", "v(vref_src)", "v(vref)", "v(smpt)", "v(done)"]
    names += [f"v(c{bit})" for bit in range(7, -1, -1)]
    names += ["v(xana.vcm)", "v(xana.vcmw)", "v(xana.vcmi)", "v(xana.vtri)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for when in grid:
            level = vin(when) if vin else 0.6
            row = [when, VDD, level, vref, vref, sample(smpt, when), sample(done, when)]
            row += [sample(series, when) for series in bits]
            common = 0.6
            if vcm:
                common = vcm[min(max(int((when - first) // 1e-6), 0), len(vcm) - 1)]
            if vtri:
                index = min(max(int((when - first) // 1e-6), 0), len(vtri) - 1)
                row += [common, 0.6, 0.606, vtri[index]]
            else:
                row += [common, 0.6, 0.606, level]
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def write_table(path, names, columns, step=5e-9, stop=None):
    """A wrdata file of the named columns, each a function of time, on a uniform grid."""
    count = int(round(stop / step)) + 1
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for k in range(count):
            when = k * step
            handle.write(" ".join(f"{value:.9e}" for value in [when] + [f(when) for f in columns]) + "\n")
    return path


def pulses(intervals):
    """A logic level, high inside each (rise, fall) interval, with 200 ps edges."""
    points = logic(intervals, 0.0, 1.0)
    return lambda when: sample(points, when)


def write_start_wave(path, vtri_c_1=0.09, vtri_c0=0.1, vref=1.2, vstart=0.1, taus=None, kick=0.0):
    """Generator start: vref ramps in 1 us, gen_en rises at 6.3 us, irst falls at 7.3 us;
    samples at 5.45, 6.45, 7.45 (c-1) and 8.45 us (c0); each tap approaches its level with
    its own time constant from t = 0; vcmw jumps by `kick` (V) from gen_en's edge on, as
    the edge's coupling moves it."""
    import math
    taus = taus or {"vcmi": 0.3e-6, "vcmw": 0.5e-6, "vstart": 0.05e-6}
    finals = {"vcmi": 0.606, "vcmw": 0.6, "vstart": vstart}
    smpt = pulses([(0.0, 5.45e-6)] + [(k * 1e-6, k * 1e-6 + 0.15e-6) for k in (6.3, 7.3, 8.3)])
    gen_en = pulses([(6.3e-6, 9e-6)])
    irst = pulses([(0.0, 7.3e-6)])

    def tap(name):
        jump = kick if name == "vcmw" else 0.0
        return lambda when: finals[name] * (1 - math.exp(-when / taus[name])) + (jump if when > 6.3e-6 else 0.0)

    def tri(when):
        return 0.0 if when < 6.3e-6 else (0.606 if when < 7.3e-6 else (vtri_c_1 if when < 8.2e-6 else vtri_c0))

    columns = [lambda when: VDD, lambda when: vref * min(when / 1e-6, 1.0), smpt, irst, gen_en, tri,
               tap("vstart"), tap("vcmw"), tap("vcmi")]
    names = ["v(vdd)", "v(vref)", "v(smpt)", "v(irst)", "v(gen_en)", "v(vtri)", "v(vstart)", "v(vcmw)", "v(vcmi)"]
    return write_table(path, names, columns, stop=8.5e-6)


def write_gen_wave(path, steps, vref=1.2, vtri0=0.1, vcmw_rest=0.6, vcmw_p1=0.0, dir_pattern=None):
    """Generator steps: samples at k + 0.15 us, p1 over k + 0.3..0.5 us for conversions 2 on,
    one a step; vtri moves by each step (codes of vref/256) in that conversion's p2; vcmw sits
    at its rest value and at rest + vcmw_p1 * direction from each p1 to 50 ns after it."""
    lsb = vref / 256
    count = len(steps)
    directions = dir_pattern or [1 if step > 0 else -1 for step in steps]
    smpt = pulses([(k * 1e-6, k * 1e-6 + 0.15e-6) for k in range(count + 3)])
    p1 = pulses([((k + 2) * 1e-6 + 0.3e-6, (k + 2) * 1e-6 + 0.5e-6) for k in range(count)])
    high = [((k + 2) * 1e-6 + 0.05e-6, (k + 3) * 1e-6 + 0.05e-6) for k, sign in enumerate(directions) if sign > 0]
    direction = pulses(high)
    levels = [vtri0]
    for step in steps:
        levels.append(levels[-1] + step * lsb)

    def tri(when):
        k = int(when // 1e-6) - 2
        if k < 0:
            return levels[0]
        if k >= count:
            return levels[-1]
        return levels[k + 1] if when - (k + 2) * 1e-6 >= 0.7e-6 else levels[k]

    def vcmw(when):
        k = int(when // 1e-6) - 2
        inside = 0 <= k < count and 0.3e-6 <= when - (k + 2) * 1e-6 <= 0.55e-6
        return vcmw_rest + (vcmw_p1 * directions[k] if inside else 0.0)

    columns = [lambda when: VDD, smpt, p1, direction, tri, lambda when: 0.606, vcmw, lambda when: vref]
    names = ["v(vdd)", "v(smpt)", "v(p1)", "v(dir)", "v(vtri)", "v(vg)", "v(vcmw)", "v(vref)"]
    return write_table(path, names, columns, stop=(count + 2) * 1e-6 + 0.2e-6)


def write_hold_wave(path, held_mv, vcm=None, vref=1.2, gap=50e-9, swing=-0.5):
    """Sampler hold: conversion k from k us, smpt high over its first 150 ns and smp over the first
    150 ns + gap; top and rep follow vcm until smpt falls, then top sits held_mv[k] above rep, and
    moves by swing once smp falls (the dac's trials)."""
    count = len(held_mv)
    levels = vcm or [0.6] * count
    smpt = pulses([(k * 1e-6, k * 1e-6 + 150e-9) for k in range(count)])
    smp = pulses([(k * 1e-6, k * 1e-6 + 150e-9 + gap) for k in range(count)])

    def phase(when):
        k = min(int(when // 1e-6), count - 1)
        return k, when - k * 1e-6

    def common(when):
        return levels[phase(when)[0]]

    def top(when):
        k, into = phase(when)
        if into < 152e-9:
            return levels[k]
        level = levels[k] + held_mv[k] / 1000
        return level + swing if into > 150e-9 + gap + 2e-9 else level

    columns = [lambda when: VDD, lambda when: vref, smp, smpt, top, common, common]
    names = ["v(vdd)", "v(vref)", "v(smp)", "v(smpt)", "v(top)", "v(rep)", "v(vcm)"]
    return write_table(path, names, columns, step=1e-9, stop=count * 1e-6 - 1e-9)
