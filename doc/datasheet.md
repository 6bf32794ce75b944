# NINTRI datasheet

NINTRI is an 8-bit, 1 MS/s charge-redistribution SAR ADC on SKY130 for on-die supply and
thermal telemetry. It converts a single-ended input between 0 and a 1.2 V reference in ten
clocks of a 10 MHz clock, from one 1.71 to 1.89 V supply over -40 to 110 C. A built-in
self-test feeds a switched-capacitor triangle through the input mux, and the controller
reads its code steps back as a pass bit and three fault flags. The production tester starts
the self-test with one pin and reads the verdict about 0.22 ms later.

The analog core is a transmission-gate input mux and bottom-plate sampler, a binary-weighted
DAC of 256 cap_mim_m3_1 units with a replica plate of 256 units for the comparator's other
input, a comparator (PMOS preamplifier on res_high_po loads, a
StrongARM latch and an SR latch), and the triangle generator: a switched-capacitor
integrator (Cs = 6 units, Ci = 256 units) around a Miller two-stage OTA with a
beta-multiplier bias. Three resistor strings on vref give the SAR's common mode vcm and the
generator's own taps vcmi, vcmw and vstart. The controller is synthesisable SystemVerilog
(rtl/): the phase counter and SAR register, the generator's sequencer and the verdict logic.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, analog and logic |
| vref | analog in | 1.2 V reference; must be valid 4.3 us before rst_n or test rises (4 us once gen_tap_settle is met) |
| vin | analog in | input, 0 to vref |
| clk | in | 10 MHz |
| rst_n | in | reset, asserted low asynchronously, released on the clock |
| test | in | 1 runs the self-test; a low must last at least two clocks |
| code[7:0] | out | result of the last conversion |
| done | out | high for the clock in which code changes |
| pass | out | self-test verdict: 1 when no flag fired; valid while bist_done = 1 |
| f_sv, f_osc, f_bit | out | successive-value, oscillation and bit-fault flags; valid while bist_done = 1 |
| bist_done | out | 1 once the verdict is out; held until the next rising test or reset |

## Conversion

A conversion takes ten clocks, phases ph0 to ph9 of 100 ns each. The input is tracked on
every bottom plate in ph0 and ph1, and sampled at the falling clock edge inside ph1 (150 ns
after the conversion starts), when the top plate and the replica plate leave vcm. Their
switches are driven by weak gate drivers and are off about 10 to 13 ns after that edge, so
that their channel charge leaves by vcm's decoupling and both plates keep the same share of
it; the bottom plates stay on the input until 200 ns. Bits 7 to 0 are tried at the rising
edges of ph2 to ph9. The DAC settles for 50 ns and the comparator is strobed in the second
half of each of those clocks (cmpclk, eight strobes a conversion). The code is registered at
the rising edge that starts the next ph0, and done is high for that clock.

| time from the start of a conversion | event |
|---|---|
| 0 to 150 ns | track |
| 150 ns | sampling instant: top and rep switches start to open, off by about 163 ns |
| 200 to 950 ns | bits 7 to 0, one a clock; strobe at 250 ns, 350 ns, ... 950 ns |
| 1000 ns | code valid, done high for 100 ns (the next conversion's ph0) |

The result is code = floor(256 vin / vref). After rst_n rises, its two-stage synchroniser
and the first ph0 come before the first conversion. The test pin decides the mode at each
ph0.

## Self-test

With test high, the mux selects the triangle, and each conversion is followed by one step of
the integrator: 6/256 of vref (28.1 mV, six codes), up for 36 conversions and down for 36.
Two preamble conversions (c-2, c-1) wake the OTA and reset the integrator to vstart
(0.100 V), with done low and code unchanged. The first done of a self-test is c0, at about
code 21. The triangle spans codes 21 to about 237 and has a period of 72 conversions.

The controller takes d[n] = code[n] - code[n-1] and judges the third period, n = 145 to 216
(36 up and 36 down differences):

| flag | fires when |
|---|---|
| f_sv | three successive d are 0 |
| f_osc | the count of positive minus negative d ends with a magnitude above 3 |
| f_bit | any \|d\| lies outside 5 to 7 |

One clock after the done of c216, bist_done rises and pass = 1 if no flag fired. The logic
bench checks that clock in every case. Counted from the sequence (two preamble conversions
and c0 to c216, ten clocks each, then one clock), that is 2191 clocks (219.1 us) after the
ph0 at which the self-test starts, or 2193 clocks after rst_n rises with test high. The verdict and flags are held, also with test low, until the
next rising test or reset. The triangle runs on until test falls, and test falling returns
the converter to conversion mode at the next ph0 with the OTA powered down.

## Modes and reset

| condition | behaviour |
|---|---|
| rst_n low | every register cleared at once; code 0, done 0, verdict outputs 0 |
| rst_n rising | released on the second rising clock; starts in the mode that the synchronised test pin gives |
| test rising | seen after three clocks of synchroniser; bist_done, pass and the flags clear on the fourth clock edge after the pin rises, and the self-test starts at the next ph0 |
| test low for two clocks or more during a self-test | the self-test starts again from its preamble |
| test falling | conversion mode from the next ph0 |

The strobe's clock gate is the kit's latch-based gate (sky130_fd_sc_hd__dlclkp on the
inverted clock), which has no reset input. Its enable comes from a flop that rst_n clears at
once, and its latch is transparent while clk is high, so cmpclk is low from the first high
half of the clock after rst_n falls. Before that half-period cmpclk can be unknown, and the
reset bench (benches/logic/tb_reset.sv) checks cmpclk only from it on. No strobe reaches the
comparator while rst_n is low after that, and the code register is cleared whatever the
comparator decides.

Timing requirements for the tester:

- vref must be valid 4.3 us before rst_n or test rises, so that vcmi, vcmw and vstart settle
  within 0.1 LSB before the triangle's first step (design review D4; row gen_tap_settle,
  which asks 4 us and reads 4.24 us at ss_hot with the pin at 1.2 V with the drawn integrator
  extracted, CI run of commit bb5464e; open in signoff/pending).
- A low on test must last at least two clocks. A shorter low can fall between two samples
  of the synchroniser, and the old verdict then stays (design review E5).
- The verdict is read while bist_done = 1.

## Results

Every figure in these tables is from the CI run of commit bb5464e (`.ci/run` on a clean
clone with an empty HOME; `signoff run` on signoff/nintri.toml and on the configurations of
the drawn cells, whose tables are build/signoff/NAME/spec/table.md). The corners are tt (1.8
V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 110 C) and ff_hot (1.89 V, 110 C), the slow
corners with high and the fast corner with low resistors and capacitors. The comparator, the
DAC (capacitor array and switch row), the sampler and the integrator are simulated from their
extracted layouts (capacitance) in every run that holds them ("drawn cells extracted"); the
OTA, the bias block, the dividers and the straps between the DAC's two cells from their
schematics with estimated wire loads. Model figures come from the real-number model, whose
parameters come from block runs at the same corner and mismatch sample on the same netlists.
The margin is the distance from the worst figure to the nearest limit.

| row | limit | worst figure (where) | margin | source |
|---|---|---|---|---|
| cmp_offset_sigma | at most 4 mV | 1.57 mV (ss_cold, 0.9 V in, sigma of 30 samples) | 2.43 mV | extracted |
| dc_error_tt, dc_error | at most 2 LSB | 0 LSB (every corner) | 2 LSB | drawn cells extracted |
| step_min_tt, step_max_tt | 5 to 7 codes | 5 to 6 (tt) | 0 | drawn cells extracted |
| step_min | at least 5 codes | 5 (tt, ss_cold, ss_hot) | 0 | drawn cells extracted |
| step_max | at most 7 codes | 6 (every corner) | 1 code | drawn cells extracted |
| idd_conv | at most 200 uA | 27.8 uA (tt), analog part | 172.2 uA | drawn cells extracted |
| ota_pm | at least 60 deg | 65.9 deg (ff_hot) | 5.9 deg | OTA schematic, integrator extracted |
| bias_startup | at most 20 us | 3.6 us (ss_cold, 100 us ramp) | 16.4 us | schematic |
| selftest_pass | at least 1 | 1 in 40 of 40 samples (10 a corner) | met in every sample | model |
| model_agreement | at most 0.5 code | 0.091 (ss_hot) | 0.41 code | model beside the whole circuit |
| dnl (stretch) | at most 0.3 LSB | 0.143 LSB (ff_hot, sample 2) | 0.157 LSB | model, 40 samples |
| enob (stretch) | at least 7.6 bit | 7.96 bit (ff_hot, sample 3) | 0.36 bit | model, 40 samples |
| logic_bench | 0 failed checks | 0 | | RTL around the model, Icarus |
| logic_reset | 0 unknown outputs | 0 | | RTL, Icarus |
| flow_violations | 0 | 0 | | routed controller |
| flow_setup | at least 0 ns | 1.285 ns (slow) | 1.285 ns | routed controller, 5 % derate |
| flow_hold | at least 0 ns | 0.121 ns (fast) | 0.121 ns | routed controller, 5 % derate |

The project holds its own rows beside these:

| row | limit | worst figure (where) | margin | source |
|---|---|---|---|---|
| cmp_offset_sigma_cm | at most 4 mV | 1.56 mV (ff_hot, 0.3 V in) | 2.44 mV | extracted, 30 samples, 0.3 and 0.6 V in |
| dac_weight_error | at most 0.1 LSB | 0.026 LSB (ff_hot, bit 7) | 0.074 LSB | DAC extracted, nominal devices (signoff/cdac.toml) |
| scint_step | 5.97 to 6.03 codes a clock | 6.0109 (ss_cold) to 6.0156 (ff_hot) | 0.014 code | integrator extracted (signoff/scint.toml) |
| sampler_toprep, cell alone | at most 0.1 LSB | 0.090 LSB (ff_hot) | 0.010 LSB | sampler extracted, other cells schematic (signoff/sampler.toml) |
| dc_steps_exact | 0 wrong codes | 0 (every corner) | | drawn cells extracted |
| sampler_toprep | at most 0.1 LSB | 0.096 LSB (ff_hot) | 0.004 LSB | drawn cells extracted |
| model_code_agreement | at most 1 code | 1 (ss_cold, ss_hot) | 0 | model beside the whole circuit |
| model_start_agreement | -0.25 to 0.25 code | +0.003 (ss_cold) to +0.144 (ff_hot) | 0.11 code | model beside the whole circuit |
| ota_gain_range | at least 40 dB | 42.7 dB (ff_hot, output at 0.08 V) | 2.7 dB | OTA schematic |
| bias_current_cmp | 2.5 to 10 uA | 3.58 (ss_cold) to 7.21 uA (ff_hot), ramps of 1, 100 and 1000 us | 1.08 uA | schematic |
| bias_current_ota | 2.5 to 10 uA | 3.56 (ss_cold) to 7.16 uA (ff_hot), ramps of 1, 100 and 1000 us | 1.06 uA | schematic |
| gen_step_min | at least 5.5 codes | 5.78 (ss_hot, sample 2) | 0.28 code | integrator extracted, 5 samples a corner |
| gen_step_max | at most 6.5 codes | 6.08 (ff_hot, sample 1) | 0.42 code | integrator extracted, 5 samples a corner |
| gen_walk | -0.02 to 0.08 code a step | +0.007 (ss_cold) to +0.084 (ff_hot, sample 2) | missed by 0.004 code | integrator extracted, 5 samples a corner; open in signoff/pending |
| astep_min | at least 5.5 codes | 5.85 (ss_cold) | 0.35 code | drawn cells extracted |
| astep_max | at most 6.5 codes | 5.98 (ff_hot) | 0.52 code | drawn cells extracted |
| start_level | 20 to 22 codes | 21.20 (ss_hot) to 21.96 (ff_hot, pin at 1.2 V) | 0.04 code | integrator extracted |
| gen_tap_settle | at most 4 us | 4.24 us (ss_hot, pin at 1.2 V) | missed by 0.24 us | integrator extracted; open in signoff/pending |

Thin margins with the drawn cells: sampler_toprep at ff_hot (0.004 LSB), start_level at ff_hot
(0.04 code) and scint_step (0.014 code). The two open rows are described in doc/failures.md
("Generator rows with the drawn integrator extracted").

The dc-steps row converts eight levels at the bottom, eight at the top and eight at the
bottom again, then a quarter LSB either side of the 128, 64 and 192 transitions, and every
code must be exactly floor(256 vin / vref). The first level after each full-scale step sits
a quarter LSB from a transition on the side to which vcm's slew pushes it. Over that run vcm
moves from 0.40 to 0.80 V at every corner, which is the input common mode the comparator
sees; its offset rows hold 0.3, 0.6 and 0.9 V with the bias block's own current. With
nominal devices the systematic error must therefore stay under a quarter LSB, which holds at
the four corners and at the six crossings of doc/corners.md.

The code step of 5 at tt, ss_cold and ss_hot is one conversion of c0 to c11 in which the
analog step (5.92 to 5.97 codes) straddles a code boundary. The model's and the transistors'
codes over c0 to c11 are identical at ff_hot and differ by one code in one to three
conversions at the other corners:

| corner | transistors, c0 to c11 | model, c0 to c11 |
|---|---|---|
| tt | 21 27 33 39 45 51 57 63 69 75 81 86 | 21 27 33 39 45 51 57 63 69 75 81 87 |
| ss_cold | 21 27 33 39 45 51 56 62 68 74 80 86 | 21 27 33 39 45 51 57 63 69 74 80 86 |
| ss_hot | 21 27 32 38 44 50 56 62 68 74 80 86 | 21 26 32 38 44 50 56 62 68 74 80 86 |
| ff_hot | 21 27 33 39 45 51 57 63 69 75 81 87 | the same |

The analog steps sit 0.03 to 0.08 code below 6, so a level difference of a few hundredths of
a code between model and transistors moves a code boundary; the start levels agree within
0.05 code (model_start_agreement), and the mean steps within 0.091 code.

### The model's block runs

The model bench runs four short block simulations at its corner and sample, then the model
in Icarus. Over the 40 samples of the CI run:

| parameter | block run | range over 40 samples |
|---|---|---|
| comparator offset | benches/offset.sp, trip search, extracted layout | -2.38 to +1.76 mV |
| comparator noise | benches/blocks/cmp_noise.sp, .noise of the preamplifier referred to its input (an estimate; the StrongARM's noise and the kT/C of top and rep are not in it) | 0.100 to 0.139 mV rms |
| bit weights and top-plate parasitic | benches/model/dac_weights.sp, ac runs of the DAC | worst DNL 0.048 to 0.096 LSB |
| integrator up and down steps | benches/model/gen_turn.sp, three steps up and three down on the real references, with a MIM capacitor for the DAC's bottom plates | up 5.92 to 6.02, down 5.85 to 5.95 codes |
| walk | the same run, with vcmw's pumping taken out | +0.007 to +0.068 code a step |
| OTA offset | the same run | -4.45 to +5.14 mV |
| start level | benches/model/gen_start.sp, the preamble on the real DAC | 20.88 to 21.83 codes |

Over the third period (n = 145 to 216) the model's codes stay within 22 to 247 (the bench
fails outside 17 to 254), and its mean step is 5.89 to 5.97 codes. A model run cost 20 to
30 CPU-seconds in the CI run, with eight runs side by side.

## Supply current

| part | current at tt, 1.8 V, 27 C | source |
|---|---|---|
| analog, conversion mode, generator powered down | 27.8 uA | dc bench, transient on transistors, drawn cells extracted, CI run of commit bb5464e |
| controller at 10 MHz, conversion mode | 37.9 uA (estimate) | flow bench, OpenROAD report_power on the routed controller, typical library |
| total | about 66 uA, against 200 uA | sum |

The controller's figure is an estimate. It takes the typical library, rst_n high, test low
and cmp toggling every other clock, and lets OpenSTA propagate activity from those inputs;
it is not from a simulation dump. The registers take 37.8 of its 68.2 uW and the clock tree
15.8 uW. About 34 of the registers, those of the verdict logic, are clocked in conversion mode too.

## Self-test coverage

The logic bench (benches/logic/) runs the real controller around the model, with converter
faults forced into it, and reports the verdict each gets. The table is its output in the
CI run of commit 2fd4c7d (the same as in earlier runs: the bench reads the model's parameter
files in tests/cases, not the circuit). Stuck bits are bits of the code register as the verdict logic
sees it.

| fault | verdict |
|---|---|
| code[1] to code[7] stuck at 0 or at 1 | caught (f_bit) |
| code[0] stuck at 0 or at 1, ideal triangle without walk | escapes |
| code[0] stuck at 0 or at 1, walk of 0.05 code a step | caught (f_bit) |
| code[0] stuck at 0 or at 1, each corner's nominal parameters (walks 0.034 to 0.036) | caught (f_bit) |
| one weight off (w5 = 29 units: missing codes) | caught (f_bit) |
| offset of +3 or -3 LSB | escapes |
| gain error of +5 % or -5 % | escapes |

A stuck LSB escapes when the triangle revisits its own levels: with an exact step of 6 and
no walk every code of the window has the same LSB, and every difference stays 6. Any walk,
comparator noise or DAC mismatch moves the codes off that pattern. On an ideal triangle the
escape was seen at walks of 0, 0.005, 0.01 and 0.02 code a step and not at 0.015 or from
0.025 up. With the 40 parameter files of the CI run's model samples (walks 0.007 to 0.068,
with their offsets, noise and weights), code[0] stuck at 0 or at 1 was caught in all 80
cases. Those two scans were run by hand with the logic bench's functions
(`benches/logic/logic.py`: compile_bench, run_case) on commit 23773c3; they are not part of
CI. Offset and gain errors leave every step within 5 to 7, so the self-test does not see
them: it checks the converter's step, not its accuracy, which the dc rows hold.

## Curves

![DNL and INL](model_linearity.png)

DNL and INL of the model, from the code density of a slow ramp (16384 conversions over
-2 to 258 LSB), at tt, sample 1 of the CI run of commit 2fd4c7d.

![self-test codes](model_selftest.png)

The model's codes over three triangle periods from c0, the same run. The shaded window is
the one the verdict logic judges.

![first twelve codes](tri_codes.png)

The first twelve codes of the self-test on transistors (schematic, comparator extracted),
with vtri at each sampling instant in codes of vref/256, at tt in the same CI run.

![OTA loop gain](ota_loop.png)

The integrator OTA's loop gain in unity-gain reset, the lower of its two states, at ff_hot
(the worst corner), from the ota bench of the same CI run (schematic).

![comparator offset](offset_histogram.png)

The comparator's input-referred offset over 300 fixed-seed mismatch samples at tt, on the
extracted layout, with the bias block's own current: `make offset-300` on commit 2fd4c7d, 0.9 V in: sigma 1.60 mV,
range -4.80 to +4.02 mV.

## Layout

Five leaf cells are drawn (one klayout.db script each in layout/). Each passes KLayout's and
Magic's DRC and an LVS match in its own configuration (signoff/comparator.toml,
signoff/cdac.toml for the DAC's array and switch row, signoff/sampler.toml,
signoff/scint.toml), and every whole-circuit run simulates its extracted netlist with
capacitance. Areas are the LVS figures of the CI run named under Results: comparator 6,382
um2, DAC array and replica 16,655 um2, DAC switch row 6,623 um2, sampler 726 um2, integrator
10,256 um2, 0.041 mm2 in all. The OTA, the bias block and the dividers are not drawn; they and
the straps between the DAC's two cells (estimated in analog/cdac.sp) are simulated with
estimated wire loads.

![comparator layout](comparator_layout.png)

The comparator: the input pair is one diffusion of 16 fingers in common centroid (A B B A)
with dummies at the ends, the res_high_po loads are interleaved straight segments, and the
StrongARM and SR latch are mirrored inside a guard ring.

![DAC capacitor array and replica](cdac_array_layout.png)

The DAC's capacitor array (left) and the replica (right), 2 x 2 um MIM units in two 16 x 16
arrays with dummy rings, mirror images of each other. Bits 7, 6 and 5 take whole columns
placed symmetrically about the centre (7 6 7 5 7 6 7 on each side), bits 4 to 0 and the
terminating unit sit point-symmetric in the two centre columns, bit 0 and the terminating
unit beside the centre. Top is one net of met4 straps over the capm only; each bottom plate
drops to a met1 bit line in the channel beside its column, under a met2 vss shield, so no
bit line runs under a top plate. The bit lines leave at the bottom, top and rep at the top.

![DAC switch row](cdac_sw_layout.png)

The DAC's switch row: nine slices, bot7 at the left to botd, each with its break-before-make
logic and its three switches under its own output; the wide vref and vs switches are folded.

![sampler layout](sampler_layout.png)

The sampler: the top and replica switches as each other's mirror image about one vcm strip,
top, vcm and rep leaving side by side at the top; the gate drivers below; the mux's fingers
on shared vs strips at the bottom.

![integrator layout](scint_layout.png)

The integrator: Ci's 256 units round one 3 x 2 block of Cs's 6 units at the array's centre,
inside a dummy ring. On the block's inner seams a Cs unit's bottom-plate fringe lands on
another Cs top plate and counts with Cs, as a Ci unit's counts with Ci; on its ten outer
faces a drawn cl-cr overlap stands in for the fringe that the face gives its Ci neighbour's
vg, which cancels over a clock. cr leaves the block along its seam in met4; vg's spine runs
down the far side to a tapped bus flanked by vss. The switches and their drivers are below.

![controller layout](controller_layout.png)

The controller after the stock OpenROAD flow on sky130hd (flow/): 4893 um2 of cells at 42 %
utilisation, 88 registers, routed with no violation, from the flow bench of the CI run of
commit 2fd4c7d. The strobe's clock gate is the kit's sky130_fd_sc_hd__dlclkp on the inverted
clock, cmpclk is a generated clock on its output, and the flow times the ss_n40C_1v60 and
ff_n40C_1v95 libraries with a 5 % derate.

The PNGs of this page are made by `make plots` (doc/plots.py) from the runs named here, and
the layouts' by `make pngs`.
