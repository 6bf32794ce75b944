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

## Comparator preamp out of saturation at a low input common mode

The review of the signed-off circuit fed the comparator from the bias block, which gives
7.21 uA at ff_hot, not the ideal 5 uA of the offset bench. The preamp's output level is its
tail current times its res_high_po load, so pa and pb sat at 0.84 V and the PMOS pair left
saturation below an input common mode of about 0.55 V: gain 2.5 at 0.45 V and offset sigma
6.1 mV there. The converter does put vcm at 0.35 to 0.86 V after full-scale steps. The tail
mirror is now 1:2 and the loads about 75 kohm, so the outputs sit at 0.28 V (ss_cold) to
0.49 V (ff_hot) and the pair stays saturated at 0.3 V in, with a gain of 5.0 to 6.4. The
offset, comparator and noise benches now take the bias block's current and the input common
mode as a parameter (`signoff sim` on the extracted layout, 30 samples, every corner).

## LVT StrongARM input too mismatched at the lower gate level

With the preamp's outputs at 0.26 to 0.44 V, the StrongARM's LVT input pair (4 um2 a device)
measured 10 to 13 mV of offset sigma alone, about 2 mV at the comparator's input over a
gain of 5. Regular-Vt devices of 8 um2 gave 3.3 to 3.8 mV alone, about 0.7 mV referred to
the input, and the comparator's sigma is 1.51 to 1.57 mV at every corner and common mode.

## Comparator layout: systematic offset from unequal latch wiring

After the StrongARM's input pair grew, the extracted comparator had -1.05 mV of offset with
nominal devices against -0.04 mV on the schematic. The x2 and s2 columns crossed more tracks
than x1 and s1 (7.2 against 6.5 fF on x). Metal1 extensions on x1 and s1 now load both
halves alike, and the nominal offset is -0.12 to +0.27 mV over the corners.

## Offset search too slow for three common modes

Each offset sample ran eleven 100 ns transients, 5.8 CPU-s, and three common modes at four
corners over 30 samples would have cost 35 CPU-minutes a configuration. The search now
strobes once at 5 ns in a 25 ns transient, with nine halvings (0.08 mV bracket), 2.0 CPU-s a
sample on the extracted layout.

## Preamp supply current read from a metastable latch

cmp_pre printed the comparator's supply current from an operating point, where the NOR latch
sat between its states and drew 67 uA at tt. The figure is now taken from cmp_speed's
transient (17.5 uA at tt).

## OTA bench: resonance from the replica on the loop break

The ota bench's loop gain had a 6 dB peak near 1 kHz in both loops. The replica OTA on the
feedback side of the 1e9 H break amplified the loop signal and fed it back through its input
capacitance, and the break itself put 58 deg on the integrating loop at 0.1 Hz. The loop is
now closed at dc and measured by a voltage and a current injection at the OTA's inverting
input (Middlebrook's double injection), with no replica and no break inductor. A margin
outside -180..180 deg, or a phase step of more than 90 deg between points up to a decade past
unity gain, now fails the measurement.

## Model start level from a settled generator

The model's start level came from benches/model/gen_turn.sp, which started with the generator
already settled, while the converter wakes the OTA one conversion before irst falls: 0.32
code high at ss_hot. With the preamble in the deck, a single capacitor holding the sample
still left the start 0.13 to 0.46 code low, because it missed the pull of the DAC's plates (on
vref or vss by c-2's code) on vtri as c-1's track begins and irst falls. The start level now
comes from benches/model/gen_start.sp, the preamble on the real DAC, and agrees with the whole
circuit within 0.07 code at every corner.

## Logic bench blind to a partial restart

No logic case restarted the verdict logic with its state set, so a restart that cleared only
the conversion count and the zero-run counter passed all 28 cases. The bench now restarts
after c180 of a good run (up/down count 36), after an SV mark in the window, after each kind
of failing verdict and by reset inside the window. That mutant, planted as
tests/faults/bist_restart_partial.patch, fails 12 checks.

## NMOS top and replica switches out of headroom at a high vcm

The first top and replica switches were seven LVT NMOS units against one. At ss_cold they
measured 0.6 kohm at a vcm of 0.6 V and 18.9 kohm at 0.9 V, and a full-scale step up kicks
vcm to about 0.86 V, so 5.5 mV (1.2 LSB) was left between top and rep at the sampling
instant and a level at the centre of code 250 converted to 249. They became transmission
gates on a held bus (analog/sampler.sp of commit 9ae9fc7), with PMOS units of w 2 and l 0.35
because the kit's PMOS LVT starts at l 0.35 and narrower units left 1.8 mV. That version
kept top - rep within 0.044 LSB in the sampler bench, which reads at code 2 and 253 only.

## Sampled offset that followed vcm and the input level

With the held bus, levels a quarter LSB below a transition converted one code high at
ff_hot (254.75 LSB three times at vcm 0.65 to 0.80 V, 191.75 LSB at 0.70 V). Converting
191.75 LSB at ff_hot showed why: when the top and replica switches opened, top took 0.2 mV
and rep 0.8 mV, so 0.6 mV (0.13 LSB) was held between them before any bit was tried. The
channel charge of a fast-opening switch splits by the impedances on its two sides. Behind
top the bottom plates sit on vs, whose source is the mux and the 1 kohm pin, and behind rep
they sat on vss, so the split differed and moved with vcm and the input level. A 256-unit
replica with six units of switch, or the bus taken out, each still left 0.5 to 0.9 mV.
Slow turn-off edges, with the gates pulled by weak devices, let the channels empty into vcm's
decoupling first, and the held difference fell to -0.05 mV (matched replica, no bus) and
-0.09 to -0.20 mV (the old replica on its bus). The sampler now has a replica of 256 Cu with
six units of switch, both straight on vcm, and weak gate drivers, and the float-window and
bus delay chains are gone. It holds -0.11 mV at ff_hot and -0.32 mV at ss_cold with 191.75
LSB in (whole-circuit decks outside CI).

## DAC trial too slow at ss_cold for the preamp

With the sampler mended, 63.75 LSB still converted to 64 at ss_cold. At the bit-6 trial the
top plate was 0.9 mV above rep, the right side, but the comparator kept the bit. Bit 7's
plate fell to vss in 2 ns through its NMOS while bit 6's plate rose to vref over 45 ns
through a PMOS with 1.2 V of gate drive, so top first swung 354 mV below rep and crossed
back only 6 ns before the strobe, and the preamp's outputs were still 25 mV on the old side.
The vref PMOS of bits 7 to 5 are now nine times the width of their gnd NMOS (w 18, 9 and
4.5) and bit 4's six times (w 2.5, its NMOS being the minimum 0.42). The plate is now within 10 mV of vref 16 ns after the edge, the preamp has
settled by the strobe, and the level converts to 63.

## Sampler layout: the mux's NMOS columns left open (LVS)

The first drawn sampler gave 6 lvt NMOS in the layout against 4 in the schematic: vin, vtri
and vs each lacked their NMOS source/drain connections. The mux's shared metal1 columns
started 0.05 um below the top of the NMOS row, but the strips' own metal1 ends 0.095 um below
it, so the columns never touched them. Each column now starts from the middle of the NMOS
row, and LVS matches 40 devices and 10 ports (`signoff run signoff/sampler.toml`).

## Cell benches without the reference's level

The sampler's and the DAC array's configurations first copied the comparator's corners, and
every run stopped with "Undefined parameter [vref]": the comparator's benches need no
reference, the sampler-hold and DAC-weights decks do. Their corners now carry
`params = {vref = 1.2}`, as the locked limits file gives it.

## DAC array: vss straps under the dummies' plates

The first array ran the met2 vss strips that join the dummy rows straight under the dummies'
capm. DRC allowed it, but the array's layout test (no met1 or met2 under any capm, so that no
line couples into a plate from below) failed. The strips now run outside the dummy rows, with
the dummies' pads extended to reach them.

## Integrator layout: via4 over the top plates, and cr shorted to vg

Magic reported "MiM cap contact width < 0.32um" 3,668 times in the first drawn integrator: a
via4 placed over the capm displaced the via3 top-plate contacts, which share Magic's met4
plane. The via4 now sits on a met4 tab east of the capm. Then the Ci units in the rows that
hold Cs put their via4 onto the cr met5 strip and shorted Cs's top plates to vg; those units
keep the pad without the cut, so every tile stays alike.

## Integrator layout: cr beside the switch gates

cr coupled 2.3 fF to p1r, 1.6 fF to p2r and 1.7 fF to irt: its columns ran 16 um beside those
gate columns to a distant track. cr's track now sits nearest the NMOS row, and each coupling is
0.13 to 0.20 fF.

## Integrator layout: a via2 off the grid (KLayout via2.1a_b)

A via2 came out 0.205 um wide: its centre was off the 5 nm grid and the two edges rounded in
different directions. The script's square() now snaps the centre and draws an exact half-size.

## Integrator step: a bench that counted a coupling that cancels over a clock

The first step bench (benches/blocks/scint_ratio.sp) took the charge that cl's swing puts into
vg in p2 as Cs. That counts cl's direct coupling into vg (1.2 fF on the drawn cell), which cl's
swing back in the next p1 takes out again: the OTA holds vg in both phases. The drawn array's
island size had been chosen on that figure (6.001 codes), while the whole circuit's turn run
(benches/blocks/gen_step.sp, tt, nominal devices) read 5.64 to 5.98 codes with the drawn
integrator against 5.90 to 5.98 with its schematic, and vtri moved by 0.84 mV during p1. The
bench now also runs p1 with cl following vref and takes that direct charge out. Three layouts
on the corrected figure (tt): the island 0.05 um inside its tile's edge, 5.887 (5.864 to 5.905
over the four corners); grown 0.2 um past it, 5.925; grown 0.5 um, 5.965, where co's sheet no
longer encloses the neighbouring units' via2 (KLayout via2.4_a, Magic met2.2) and ff_hot read
5.957. The mismatch is structural: the fringe of Cs's driven bottom plate goes to its Ci
neighbours' vg, where it cancels, while the same fringe of a Ci unit goes from co to vg, where
it counts. Growing each Cs unit's met4 top plate in the spread layout (0.07 to 0.5 um) gave
5.874 to 5.907: the met4 edge's fringe onto the met3 overhang is worth more, in Magic's rules,
than the overlap that replaces it. Cs is now one 3 x 2 block at the array's centre, so that on
its seven inner seams a Cs unit's fringe lands on another Cs top plate (cr) and counts, as a Ci
unit's does (5.956 alone), and each of the block's ten outer faces carries a drawn met3-met4
cl-cr overlap of about 0.04 fF in place of the fringe it gives its Ci neighbour's vg (TRIM in
layout/scint.py: 0.2 um gave 5.980, 0.36 um 5.996). The row reads 5.9956 to 5.9970 over the
four corners. The trim is tuned on Magic's rule-based capacitances, which are the same at all
four corners; only the MIM unit moves between them.

## Generator start: the taps judged against a level the enable's edge had already kicked

With the drawn integrator, gen_tap_settle read 4.80 us at tt with the pin at 0 V, over its
4 us limit, while vcmw had been within 0.1 LSB since 3.6 us. The start measure took each tap's
settled level at gen_en's half-supply crossing, and the edge had by then coupled +0.36 mV into
vcmw. The level is now read where
gen_en's edge begins (the last sample within 10 % of its rest level), and the figure is 2.81 us
(3.09 us with the pin at 1.2 V) on the same run.

## Generator rows with the drawn integrator extracted

With the integrator drawn and extracted in the whole-circuit runs, three generator rows that
held on its schematic missed (CI run of commit 0953c8f and runs outside CI): start_level 22.45
codes at ff_hot (at most 22), gen_walk 0.097 code a step at ff_hot sample 2 (at most 0.08) and
gen_tap_settle 4.22 us at ss_hot with the pin at 1.2 V (at most 4 us). Removing groups of
extracted capacitors from copies of the netlist (outside the project) found the causes.
- start_level: at the end of reset XSsn (gate irb, one inverter after irst) joins out to co
  before XSrv (gate irg, two gates after irst) opens, and Ci loses charge while both conduct;
  the wiring on irg and irgb (17 and 14 fF) slowed irg. With irg's inverter and gate placed
  first in the logic rows, beside XSrv, irg carries 10 fF and the start level is 21.95 at
  ff_hot and 21.21 to 21.27 at ss_hot. At the crossing ff_cold_hv it is still 22.056 (make
  crossings); the order of the two switches itself, unity-gain switch open before the series
  switch closes, is the fix still to make in analog/scint.sp.
- gen_walk: cr carries (vcmw - vg) of charge into vg every clock through every capacitance
  beside Cs, so the OTA's offset under mismatch spreads the walk in proportion to cr's total.
  cr's met5 strips ran over the Ci units of the Cs rows (cr-vg 40 fF, cr 62 fF of strays).
  cr now leaves the block in met4 along the seam between the two Cs rows, with met5 over the
  Cs units only: cr-vg 11.4 fF, cr 28.4 fF, and the walk 0.022 to 0.0835 over five samples at
  ff_hot, centred at 0.053 against the 0.03 designed; the centre's cause is not found. Placing
  vstart's track between vcmw and p1r gave 0.0217 to 0.0833 and moved the start level to
  22.00, and was taken back. The row stays open in signoff/pending.
- gen_tap_settle: with the pin at 1.2 V, out and co drift to about 1.08 V during the supply
  ramp; when irst's switches pull co to vstart, Ci drags vg, and vcmw through XSh, down, and
  vcmw recovers with a time constant set mostly by Ci. The drawn Ci is 11 % above its units
  (co-vg fringe, about 1 fF a unit, part of every tile and of the step ratio); with every
  stray on vg, co, cr and vcmw removed from the extracted netlist the figure is still 4.03 us.
  The row stays open in signoff/pending with 4.25 us.

## DAC switch row: implant boxes too close (KLayout nsdm.1, psdm.1)

The first drawn switch row had 55 nsdm.1 and 62 psdm.1 spacing errors in KLayout's deck
(Magic's was clean): each device carried its own implant box, so across the 0.5 um gaps
between devices the boxes were 0.25 um apart against 0.38, and devices of different widths
left notches. Each slice's row now has one psdm box and one nsdm box over it.
