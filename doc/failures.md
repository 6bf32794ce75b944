# Design failures

Each entry names what failed, its cause and its fix. Runs are ngspice on the schematic at
the corner named, through `signoff sim`.

## Controller skipped phases in the whole-circuit run

The first dc run at tt converted with wrong codes: the phase counter in the controller
advanced by two on some clock edges. The clock's adc_bridge had `in_low = 0.4 vdd` and
`in_high = 0.6 vdd`, and between the two thresholds the bridge gives x. Icarus treats both
0 to x and x to 1 as positive edges, so each rising clock with a 200 ps edge made two
posedges. The bridge now has one threshold, `in_low = in_high = vdd/2`
(benches/controller.inc), and the dc run at tt converts all eight levels with no error.

## Whole-circuit runs over the CPU budget

With `reltol = 1e-4` and a 1 ns step ceiling, the tri deck took 10.6 CPU-minutes at tt and
dc about 5, against the 5 CPU-minute budget of a whole-circuit run. The step ceiling is now
5 ns and the tolerance is ngspice's default (`reltol = 1e-3`). At tt the two settings gave
the same codes in dc and in tri, and vtri at every sampling instant within 0.03 mV. The
runs now take 2.7 (dc) and 4.2 (tri) CPU-minutes at tt, as listed in README.md.

## Generator walk read high from a short run

The first generator bench across a turn (benches/blocks/gen_step.sp) took the walk as the
mean of six up and six down steps right after reset. Its figure at ss_cold was
+0.084 code a step, above the planned +0.08. The cause is in the measurement: the first
sample after reset pulls vcm down by 80 to 90 mV through the DAC's top plate, and while vcm
recovers the up steps gain (Cs/Ci)(vg - vcm), which the later down steps do not lose. Over a
whole period the pumped charge cancels and vcm averages to its tap, so the bench now
reports the settled walk as the injection plus (Cs/Ci)(vg - vref/2) and keeps the raw mean
as walk_raw_code.

## Two block benches stopped with an ngspice error

cmp_noise and gen_bias (benches/blocks/) were not listed in a configuration and had not
been run, and both failed at tt. cmp_noise indexed an expression, which ngspice rejects,
and then selected the noise spectrum's plot where the integrated noise lives in the next
one. gen_bias read a vector of its first operating point after a second `op` had made a
new plot. Both now keep the value in a variable and read the current plot, and both run
from benches/blocks/blocks.toml (tt: preamp gain 8.71 and 0.124 mV rms over its own
bandwidth, an estimate from .noise; bias 4.88 uA a branch, 2.9 % lower at 1.62 V).

## vcmw settled too slowly for the first step

With 3.6 pF of decoupling on vcmw, the start bench at ss_cold and ss_hot gave 4.24 to
4.43 us from vref reaching 90 % to vcmw within 0.1 LSB, against 4 us. In conversion mode
scint parks vg on vcmw, so Ci's 2.4 pF adds to the decoupling and the time constant was
about 0.7 us. The decoupling is now 0.9 pF (0.4 us, 0.5 at ss_hot), and the slowest tap
settles in 3.7 us at ss_hot. A p1 kick now leaves 13 to 21 mV on vcmw when p1 ends, about
0.1 code through Cs/Ci, the same on up and down steps.

## Walk near its lower bound once Cs left vcm

With Cs's right plate on the quiet vcmw, gen_step at tt gave a walk of -0.016 code a step,
an injection of -0.046. A run with 14.6 pF on vcmw gave -0.017, so the reference was not
the cause. The half-size dummy on Cs's right plate (XDc1) took about 0.5 fC a step, while
the right-plate switch leaves most of its own channel charge in vcmw's decoupling; on vcm
the pumping had hidden it. XDc1 was removed, and the walk at tt is +0.034. The dummy of the
p2 switch on vg stays, since removing it changed nothing.

## Comparator layout: first DRC

The first layout failed six rule groups in KLayout's and Magic's decks: implant spacing
between small neighbouring devices (nsdm.1, psdm.1), metal1 notches at the corners of tap
strips (m1.2), a poly contact 0.305 um from P diffusion (licon.9 with psdm.5a, 0.34 um
needed), P diffusion more than 15 um from an n-tap in the middle of the input pair (LU.3),
and the latch's guard-ring implant 0.15 um from its vss rail. Each row of devices now has
one implant box, tap strips are covered by whole metal boxes, gate contacts sit 0.34 um off
the diffusion, an n-tap strip runs under the pair, and the guard ring's lower side is the
rail.

## Comparator layout: unequal wiring on the latch

The first extraction gave 4.48 fF from clkb to x1 but 0.39 fF to x2, and s1 and s2
differed by 1.2 fF, because x1's track ran beside clkb across the whole channel and the
StrongARM was not mirrored. The StrongARM and its links are now mirrored about the centre,
with spare tracks on either side, and the SR latch's devices are ordered so s1 and s2 run
equally far: s1 and s2 extract at 14.42 and 14.31 fF, x1 and x2 at 4.97 and 5.39 fF.

## Comparator offset margin at ff_hot

On the extracted layout, 30 samples at ff_hot gave 2.76 mV, above the 2.60 mV the schematic
had given in CI. Over 100 samples the layout and the schematic agree (2.54 and 2.58 mV):
extraction splits devices into fingers, which draws other fixed-seed samples. Runs at
ff_hot with one size changed at a time showed the StrongARM's cross-coupled pairs (w=1)
carrying about 1.8 mV of the sigma. XMx1, XMx2, XMn1 and XMn2 are now w=2, which loads
only the latch's inner nodes: 1.83 mV at ff_hot over 30 samples and 1.90 mV over 100.

## Controller power: clock tree as large as the registers

The first flow run (flow/, stock clock-tree settings) put nine clkbuf_16 buffers and seven
dummy loads on a tree of 88 registers. At the typical corner the tree took 36 of the
controller's 89 uW (49 uA). The tree now uses clkbuf_4 alone, clusters of 30 sinks and no
dummy loads: 15.8 uW for the tree, 68.2 uW (37.9 uA) in all, skew 0.17 ns, hold met at
both corners. Two traps of OpenROAD's power report came up on the way. `set_power_activity
-activity 0` stops with a domain error, and `-activity` gave the same figure for 0.1 and 0.5
(394 uA), so flow/activity.tcl sets transition densities per ns instead.

## Model ramp: sampling instant misplaced

The model's test bench (benches/model/model_tb.sv) first took the first conversion's
sampling instant as 150 ns after the ramp's start, which is where smpt falls within a
conversion. Reset release, its two-stage synchroniser and the wait for ph0 come first, so
the instant is 400 ns after the start. A steeper ramp in tests/test_model.py gave codes one
LSB off the expected ones, and the bench's comment and the test now use 400 ns. The DNL and
ENOB figures do not depend on it, since the slow ramp moves 0.016 LSB a conversion and the
sine is coherent.
