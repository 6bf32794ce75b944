# NINTRI

NINTRI is an 8-bit, 1 MS/s charge-redistribution SAR ADC on SKY130 for on-die supply and
thermal telemetry. It runs from one 1.71 to 1.89 V supply over -40 to 110 C, with a 1.2 V
reference and a 10 MHz clock, and converts in ten clocks. A built-in self-test feeds a
switched-capacitor triangle through the input mux. Its step is Cs/Ci = 6/256 of the
reference, so the converter should see a code step of 6 on every conversion, and the
controller turns the differences into a pass bit and three fault flags.

```
             1k
  vin ─────/\/\─────┐
                    ├─► sampler ──── vs ───► cdac: 256 Cu, bottom plates on vs, vref or vss;
  vtri ─────────────┘   TG mux (drawn)         │ top            │ rep   replica 256 Cu on vss
    ▲                   top and rep            ▼                ▼       (array and switch row drawn)
    │                   switches to vcm     comparator: preamp, StrongARM, SR latch (drawn)
    │                                          │ cmp
    │                                          ▼
  scint + ota ◄── p1 p2 dir irst gen_en ── controller ◄── clk rst_n test
  Cs 6 Cu, Ci 256 Cu (scint drawn)         (SystemVerilog) ──► code[7:0] done
    ▲        ▲                                 │              pass f_sv f_osc f_bit bist_done
    │        │ vcmw, vcmi, vstart              └──► smp smpt b[7:0] cmpclk tsel
  bias     refdiv ◄── vref
```

refdiv has three resistor strings on vref. The SAR's gives vcm (0.600 V) to the top and
replica switches alone. A second gives vcmi (vcm + 6.2 mV) to the OTA's + input, and no
switch touches it. The generator's own string gives vcmw (0.600 V), where Cs's right plate
charges, and vstart (0.100 V), the triangle's start level. The SAR's kick on vcm when the
self-test starts therefore never reaches the triangle. While the generator is powered down
the integrator parks its virtual ground on vcmw, so Ci already holds vcmw - vstart when the
OTA wakes.

top and rep are sampled together on vcm through identical switches, six transmission-gate
units each, and rep carries 256 units to vss, so the two comparator inputs see the same load,
injection and kickback. The switches turn off on slow edges from weak drivers, so their
channels empty into vcm's decoupling and both plates keep the same share of the charge. vcm
itself is pumped by each change of the input (0.40 to 0.80 V over full-scale steps); the
converter cancels it, and its systematic error stays under a quarter LSB wherever vcm sits.

## Results

Every figure below is from the CI run of commit bb5464e (`.ci/run` on a clean clone with an
empty HOME: `signoff run` on signoff/nintri.toml and on the four configurations of the drawn
cells, tables in build/signoff/NAME/spec/table.md). nintri ends in SIGNOFF OPEN, on the two
rows that signoff/pending holds (gen_walk and gen_tap_settle, missed with the drawn integrator
extracted); cdac, comparator, sampler and scint end in SIGNOFF PASS. The comparator, the DAC
(its capacitor array and its switch row), the sampler and the integrator are drawn, pass
KLayout's and Magic's DRC and an LVS match, and every run that contains them simulates their
extracted netlists with capacitance ("drawn cells extracted" below); the OTA, the bias block,
the dividers and the straps between the DAC's two cells are simulated from their schematics
with estimated wire loads. signoff's tables label every row of the nintri configuration "on
the schematic", the label of its kind; its own notes list refdiv, bias and ota as the cells
simulated from schematics. Model figures come from the real-number model (model/), whose
parameters come from block runs at the same corner and mismatch sample, on the same
netlists. doc/datasheet.md has the margins, the curves and the self-test's coverage.

| row | limit | worst figure (where) | source | status |
|---|---|---|---|---|
| cmp_offset_sigma | at most 4 mV | 1.57 mV (ss_cold, 0.9 V in, sigma of 30 samples) | extracted | met |
| dc_error_tt | at most 2 LSB | 0 (tt) | drawn cells extracted | met |
| dc_error | at most 2 LSB | 0 (every corner) | drawn cells extracted | met |
| step_min_tt | at least 5 codes | 5 (tt) | drawn cells extracted | met |
| step_max_tt | at most 7 codes | 6 (tt) | drawn cells extracted | met |
| step_min | at least 5 codes | 5 (tt, ss_cold, ss_hot) | drawn cells extracted | met |
| step_max | at most 7 codes | 6 (every corner) | drawn cells extracted | met |
| idd_conv | at most 200 uA | 27.8 uA (tt), analog part; controller 37.9 uA more (flow estimate) | drawn cells extracted | met |
| ota_pm | at least 60 deg | 65.9 deg (ff_hot) | OTA schematic, integrator extracted | met |
| bias_startup | at most 20 us | 3.6 us (ss_cold, 100 us ramp) | schematic | met |
| selftest_pass | at least 1 | 1 in 40 of 40 samples (10 a corner) | model, block runs on the drawn cells | met |
| model_agreement | at most 0.5 code | 0.091 (ss_hot) | model beside the whole circuit | met |
| dnl (stretch) | at most 0.3 LSB | 0.143 LSB (ff_hot, sample 2) | model, 40 samples | met |
| enob (stretch) | at least 7.6 bit | 7.96 bit (ff_hot, sample 3) | model, 40 samples | met |
| logic_bench | 0 failed checks | 0 | controller RTL around the model, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | controller RTL, Icarus | met |
| flow_violations | 0 | 0 | controller, stock OpenROAD flow | met |
| flow_setup | at least 0 ns | 1.285 ns (slow library) | routed controller, 5 % derate | met |
| flow_hold | at least 0 ns | 0.121 ns (fast library) | routed controller, 5 % derate | met |
| cmp_offset_sigma_cm (own) | at most 4 mV | 1.56 mV (ff_hot, 0.3 V in) | extracted, bias block's current | met |
| dac_weight_error (own) | at most 0.1 LSB | 0.026 LSB (ff_hot, bit 7) | DAC extracted, nominal devices | met |
| scint_step (own) | 6 +/- 0.03 codes a clock | 6.0156 (ff_hot) | integrator extracted | met |
| sampler_toprep, cell alone (own) | at most 0.1 LSB | 0.090 LSB (ff_hot) | sampler extracted, DAC schematic | met |
| dc_steps_exact (own) | 0 wrong codes | 0 (every corner), vcm 0.40 to 0.80 V | drawn cells extracted | met |
| sampler_toprep (own) | at most 0.1 LSB | 0.096 LSB (ff_hot) | drawn cells extracted | met |
| model_code_agreement (own) | at most 1 code | 1 (ss_cold, ss_hot) | model beside the whole circuit | met |
| model_start_agreement (own) | -0.25 to 0.25 code | +0.003 (ss_cold) to +0.144 (ff_hot) | model beside the whole circuit | met |
| ota_gain_range (own) | at least 40 dB | 42.7 dB (ff_hot) | OTA schematic | met |
| bias_current_cmp (own) | 2.5 to 10 uA | 3.58 (ss_cold) to 7.21 (ff_hot), ramps of 1, 100 and 1000 us | schematic | met |
| bias_current_ota (own) | 2.5 to 10 uA | 3.56 (ss_cold) to 7.16 (ff_hot), ramps of 1, 100 and 1000 us | schematic | met |
| gen_step_min (own) | at least 5.5 codes | 5.78 (ss_hot, sample 2) | integrator extracted, 5 samples a corner | met |
| gen_step_max (own) | at most 6.5 codes | 6.08 (ff_hot, sample 1) | integrator extracted, 5 samples a corner | met |
| gen_walk (own) | -0.02 to 0.08 code a step | +0.007 (ss_cold) to +0.084 (ff_hot, sample 2) | integrator extracted, 5 samples a corner | **missed**, open in signoff/pending |
| astep_min (own) | at least 5.5 codes | 5.85 (ss_cold) | drawn cells extracted | met |
| astep_max (own) | at most 6.5 codes | 5.98 (ff_hot) | drawn cells extracted | met |
| start_level (own) | 20 to 22 codes | 21.20 (ss_hot) to 21.96 (ff_hot, pin at 1.2 V) | integrator extracted | met |
| gen_tap_settle (own) | at most 4 us | 4.24 us (ss_hot, pin at 1.2 V) | integrator extracted | **missed**, open in signoff/pending |

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 110 C) and ff_hot
(1.89 V, 110 C), with the slow corners on high and the fast corner on low resistors and
capacitors. The rows marked own are the project's, beside the specification's:
cmp_offset_sigma_cm holds the offset at 0.3 and 0.6 V in (signoff/comparator.toml), the
locked row at 0.9 V; dac_weight_error (signoff/cdac.toml) is the largest |w_k - 2^k| over the
bits from ac runs of the extracted DAC, beside which the bench prints top's parasitic (218 to
227 fF, 7.4 to 10.7 % of that corner's array; at most 240 fF, the plan's 10 % of 2.4 pF) and
rep's capacitance against top's (equal within 0.01 fF); scint_step (signoff/scint.toml) is
256 Cs/Ci as a clock moves it: the charge cl's swing puts into vg in p2 less what it puts in
straight in p1, over Ci's; sampler_toprep in signoff/sampler.toml runs the sampler's
extracted layout alone with the other cells as schematics; dc_steps_exact converts full-scale steps both ways after vcm has
settled and levels a quarter LSB from a transition, with the first level after each step on
the side that vcm's slew pushes it to; sampler_toprep is what stays between top and rep once
their switches open, after full-scale steps both ways; the model agreement rows compare every
code of c0..c11 and the start level; gen_step runs the generator, references and sampling
load through a turn; astep is the analog step of the whole circuit's triangle (vtri at the
sampling instants of c0..c11, in codes of vref/256); start runs a conversion of the input pin
at 0 or 1.2 V, the preamble and c0; gen_tap_settle is the time from vref reaching 90 % to
vcmi, vcmw and vstart within 0.1 LSB, which is to let rst_n or test rise 4 us after vref is
valid; with the drawn integrator it takes 4.24 us at ss_hot with the pin at 1.2 V, so until
that row is met a self-test should start 4.3 us after vref is valid.

The comparator works over the input common mode that the converter gives it: vcm moves from
0.40 to 0.80 V with the input's history (dc-steps run, every corner), and the offset rows
hold it at 0.3, 0.6 and 0.9 V with the bias block's own current. The two failing cases of
the last design review now read: the offset at ff_hot with the bias block's 7.2 uA, at the
low end of the common mode, is 1.56 mV at 0.3 V in (it was 6.1 mV at 0.45 V); after a
full-scale step up at ss_cold, 254.25 LSB converts to 254 at vcm 0.80 V and top - rep holds
at most 0.23 mV (0.050 LSB) in the sampler run (it was 5.5 mV, and the centre of code 250
read 249).

The dc run's idd_ua is the analog part alone: the controller runs in Icarus and draws
nothing from the deck's supply, so the flow bench prints its estimate (logic_idd_ua) and the
datasheet sums the two, about 66 uA.

The offset row holds a 30-sample sigma. `make offset-300` on commit 2fd4c7d gave 1.60 mV over
300 fixed-seed samples at tt and 0.9 V in (extracted comparator, bias block's own current;
range -4.80 to +4.02 mV), against 1.56 mV over the first 30 in CI.

The model bench runs the comparator's offset search on the extracted layout, a .noise
estimate of the comparator's noise, ac runs of the DAC for each bit's weight and a short
integrator run across a turn for the up and down steps, then the model in Icarus: three
triangle periods from reset (the verdict and the third period's code range, which must stay
within 17 to 254), a slow ramp (DNL from code density) and a coherent sine (ENOB). The tri
bench runs the whole circuit from reset, then the same block runs and the model over c0 to
c11, and prints model_err, model_code_err and model_start_err.

Six planted faults are caught in CI: tests/faults/bias_sense_on_pg.patch (the bias never
starts, row bias_startup), tests/faults/comparator_open_pair_gate.patch (a finger of the
input pair without its gate contact, caught by LVS), tests/faults/cdac_unit_neighbour_bit.patch
(one bit-7 unit of the DAC wired to the neighbouring bot4 line, caught by LVS),
tests/faults/cs_extra_unit.patch (Cs drawn with a seventh unit in a dummy's place, in the
layout and the schematic alike, so LVS passes: the integrator's row scint_step fails at 6.99
codes a clock, and the model bench's third period runs past code 254),
tests/faults/bist_window_late.patch (the verdict window opens one conversion late) and
tests/faults/bist_restart_partial.patch (a restart that leaves the verdict logic's counts
and marks set), the last two failing row logic_bench. The crossings of process, supply,
temperature and passives that the specification's ranges allow, and a whole-circuit run with
mismatch at ss_cold, are in doc/corners.md. The design review's findings and their coverage
are in doc/design_review.rst, and the design failures met in doc/failures.md.

signoff/pending lists what is not met or not built, and CI prints it. At this commit it holds
gen_walk and gen_tap_settle, missed with the drawn integrator extracted after three recorded
layouts each (doc/failures.md), and the start level at the crossing ff_cold_hv (22.056
codes, `make crossings`, doc/corners.md), met at CI's four corners.

## Layout

Five leaf cells are drawn, each by one short klayout.db script in layout/; `make gds` builds
their GDS into build/gds/ and `make pngs` redraws the pictures in doc/. Each passes KLayout's
and Magic's DRC and an LVS match in its own configuration of kind analog (signoff/NAME.toml),
and every whole-circuit run simulates its extracted netlist (capacitance). Areas are the LVS
figures of the CI run named under Results; the OTA, the bias block and the dividers are not
drawn yet and are simulated from their schematics with estimated wire loads, as are the
straps between the DAC's two cells (analog/cdac.sp).

| cell | area | what is matched |
|---|---|---|
| comparator | 6,382 um2 | input pair of 16 fingers A B B A with end dummies under the tail mirror; res_high_po loads in 12 straight segments interleaved, end dummies; guard ring |
| cdac_array | 16,655 um2 | two 16 x 16 arrays of 2 x 2 um MIM units with dummy rings, the DAC's and its replica's as mirror images; bits 7, 6 and 5 in whole columns placed symmetrically, bits 4 to 0 and the terminating unit point-symmetric in the two centre columns; top on met4 straps over the capm only, bit lines in met1 channels under a met2 vss shield |
| cdac_sw | 6,623 um2 | one row of nine slices, bot7 to botd, each bit's switches under its own output; wide switches folded |
| sampler | 726 um2 | the top and replica switches as each other's mirror image about one vcm strip, gate drivers below, the mux's fingers on shared vs strips |
| scint | 10,256 um2 | Ci's 256 units round one 3 x 2 block of Cs's 6 at the centre, dummy ring; a cl-cr trim on the block's outer faces; cr out along the block's seam in met4; vg's spine away from the switch drivers over a tapped, vss-flanked bus |

![comparator layout](doc/comparator_layout.png)
![DAC capacitor array and replica](doc/cdac_array_layout.png)
![DAC switch row](doc/cdac_sw_layout.png)
![sampler layout](doc/sampler_layout.png)
![integrator layout](doc/scint_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vref | analog in | 1.2 V reference, driven through 50 ohm with 100 pF at the pin in the benches; valid 4.3 us before rst_n or test rises (4 us once gen_tap_settle is met) |
| vin | analog in | 0 to vref, driven through 1 kohm in the benches |
| clk | in | 10 MHz |
| rst_n | in | reset, asserted low asynchronously and released on the clock |
| test | in | 1 runs the self-test; synchronised on clk and acted on at the next conversion; a low of at least two clocks restarts a running self-test |
| code[7:0] | out | result of the last conversion, floor(256 vin / vref) |
| done | out | high for the clock in which code changes; low during the two preamble conversions of a self-test |
| pass, f_sv, f_osc, f_bit, bist_done | out | self-test verdict and flags, valid while bist_done = 1, held until the next rising test or reset |

## Use

Two commands do everything on a fresh machine with the tools listed below. The first
runs the whole circuit converting eight DC levels at tt. The second installs the Python
packages of requirements.txt, builds the controller and the drawn cells' layouts, passes the
tests, and ends with `signoff run` on every configuration in signoff/. CI (`.ci/run`)
installs make and the Python packages, runs the second and prints signoff/pending.

```
make sim-dc
make test
```

Longer runs, outside CI: `make sim-tri` runs the self-test from reset at tt with the model
beside it, `make sim-model` the model's block runs and the model at tt, `make flow` the
controller through the OpenROAD flow, `make plots` the datasheet's PNGs from a finished
sign-off run, `make offset-300` the comparator offset over 300 samples, `make tri-mc` the self-test at ss_cold
over 5 mismatch samples, and `make crossings` each block's shortest bench at the six
crossings of benches/crossings.toml, then tri at the worst (results in doc/corners.md).

Tools: ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with pytest, klayout (the pip
package) and matplotlib, GNU make, Magic and Netgen (for the sign-off's DRC, LVS and
extraction), OpenROAD-flow-scripts under `$FLOW_HOME` with its Yosys and OpenROAD, the SKY130
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off. Only a run whose last
line is SIGNOFF PASS is signed off.

## CPU time

Each whole-circuit run of the dc and tri benches must stay within 5 CPU-minutes at tt, and a
model run within 45 s. With the drawn cells extracted the whole-circuit runs are slower than
on the schematics: the extracted DAC switch row alone added 15 % to a dc run.

| bench | what runs | CPU time |
|---|---|---|
| dc | whole circuit, drawn cells extracted, 13.5 us | 157 s at tt (a) |
| dc_steps | whole circuit, drawn cells extracted, 35.5 us, 30 conversions | not timed alone on these netlists; 321 s at tt on the schematics (b) |
| tri | whole circuit, drawn cells extracted, 19.5 us, then the model's block runs and the model over c0..c11 | 327 s at tt; 321 (ff_hot) to 379 s (ss_cold) (c) |
| model | offset search, .noise, DAC ac runs, preamble and integrator runs, then three model runs in Icarus | 30 s a sample on average, 40 samples (c) |
| flow | the controller through the stock OpenROAD flow, two cores | 209 s in the CI run of commit 2fd4c7d (b); the controller has not changed |

(a) User time of one `signoff sim signoff/nintri.toml dc --corner tt -j 1` on the circuits of
commit 0953c8f (every drawn cell extracted, the integrator's first layout), with other runs
beside it; 136 s with the switch row on its schematic. (b) The CI run of commit 2fd4c7d, with
only the comparator drawn. (c) As the bench printed it (cpu_s) in the CI run of commit
c220169, five configurations side by side. The tri run at tt is over the 5 CPU-minute budget
(327 s, of which about 30 s are the model's block runs and the model): the budget was set on
the schematics, and the extracted netlists cost the rest. dc_steps, not one of the two runs
that the budget names, was over it on the schematics already.

CI on commit c220169 (the circuits of bb5464e, whose spec tables it repeats figure for
figure) took 19 min 7 s on 8 cores, of which `make test` took 1143 s, and 142 (139.0 user and
2.7 system) CPU-minutes in all (from `time` around `.ci/run` on a clean clone with an empty
HOME), within the 150 that CI aims at. The run of bb5464e took 153 CPU-minutes with other
design runs beside it. The five configurations run side by side. A machine with fewer cores
takes longer in proportion.

## Files

| folder | contents |
|---|---|
| analog/ | one leaf cell a file; nintri_analog.sp, which only connects them; cdac.sp, which joins the DAC's two cells with their straps' estimated loads |
| layout/ | one klayout.db script a drawn cell: comparator.py, cdac_array.py, cdac_sw.py, sampler.py, scint.py |
| rtl/ | the controller: nintri_ctrl, nintri_sar, nintri_gen, nintri_bist (verdict), nintri_clkgate |
| flow/ | the controller's set-up for the stock OpenROAD flow (config.mk, SDC, the kit's clock gate) and flow.py, the flow bench |
| benches/ | plain ngspice decks, the d_cosim wrapper, crossings.toml, block benches in benches/blocks/, the model's block decks and Icarus bench in benches/model/, the logic and reset benches in benches/logic/ |
| model/ | the real-number model (nintri_core.sv, nintri_model.sv), modelrun.py (the model and tri benches, DNL and ENOB), params.py (block runs), measure.py (dc, tri, gen_step, start and sampler waveforms, the integrator's step a clock) and blocks.py (offset trip search, OTA loop gain, bias settling, DAC weights) |
| signoff/ | nintri.toml (the whole IP), one configuration a drawn cell (comparator.toml, cdac.toml for the DAC's two cells, sampler.toml, scint.toml), the locked limits copy, pending |
| tests/ | pytest cases, the controller's Icarus bench, cases/, faults/ |
| doc/ | datasheet.md, design_review.rst, failures.md, corners.md, the PNGs (made by `make plots` with doc/plots.py, and `make pngs` for the layouts) |
