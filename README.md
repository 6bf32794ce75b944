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
  vtri ─────────────┘   TG mux                 │ top            │ rep   replica 256 Cu on vss
    ▲                   top and rep            ▼                ▼
    │                   switches to vcm     comparator: preamp, StrongARM, SR latch (drawn)
    │                                          │ cmp
    │                                          ▼
  scint + ota ◄── p1 p2 dir irst gen_en ── controller ◄── clk rst_n test
  Cs 6 Cu, Ci 256 Cu                       (SystemVerilog) ──► code[7:0] done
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

Every figure below is from the CI run of commit 2fd4c7d (`.ci/run` on a clean clone:
`signoff run signoff/comparator.toml` and `signoff run signoff/nintri.toml`, tables in
build/signoff/NAME/spec/table.md). Both configurations end in SIGNOFF PASS. The comparator
is drawn (layout/comparator.py), passes KLayout's and Magic's DRC and an LVS match, and
every run that contains it simulates its extracted netlist with capacitance. Every other
block is simulated from its schematic, with estimated wire loads. Model figures come from
the real-number model (model/), whose parameters come from block runs at the same corner
and mismatch sample. doc/datasheet.md has the margins, the curves and the self-test's
coverage.

| row | limit | worst figure (where) | source | status |
|---|---|---|---|---|
| cmp_offset_sigma | at most 4 mV | 1.57 mV (ss_cold, 0.9 V in, sigma of 30 samples) | extracted | met |
| dc_error_tt | at most 2 LSB | 0 (tt) | schematic, comparator extracted | met |
| dc_error | at most 2 LSB | 0 (every corner) | schematic, comparator extracted | met |
| step_min_tt | at least 5 codes | 5 (tt) | schematic, comparator extracted | met |
| step_max_tt | at most 7 codes | 6 (tt) | schematic, comparator extracted | met |
| step_min | at least 5 codes | 5 (tt, ss_cold, ss_hot) | schematic, comparator extracted | met |
| step_max | at most 7 codes | 6 (every corner) | schematic, comparator extracted | met |
| idd_conv | at most 200 uA | 23.2 uA (tt), analog part; controller 37.9 uA more (flow estimate) | schematic, comparator extracted | met |
| ota_pm | at least 60 deg | 72.2 deg (ff_hot) | schematic | met |
| bias_startup | at most 20 us | 3.6 us (ss_cold, 100 us ramp) | schematic | met |
| selftest_pass | at least 1 | 1 in 40 of 40 samples (10 a corner) | model | met |
| model_agreement | at most 0.5 code | 0.091 (tt) | model beside schematic | met |
| dnl (stretch) | at most 0.3 LSB | 0.096 LSB (ss_cold, sample 3) | model, 40 samples | met |
| enob (stretch) | at least 7.6 bit | 7.96 bit (ff_hot, sample 6) | model, 40 samples | met |
| logic_bench | 0 failed checks | 0 | controller RTL around the model, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | controller RTL, Icarus | met |
| flow_violations | 0 | 0 | controller, stock OpenROAD flow | met |
| flow_setup | at least 0 ns | 1.285 ns (slow library) | routed controller, 5 % derate | met |
| flow_hold | at least 0 ns | 0.121 ns (fast library) | routed controller, 5 % derate | met |
| cmp_offset_sigma_cm (own) | at most 4 mV | 1.56 mV (ff_hot, 0.3 V in) | extracted, bias block's current | met |
| dc_steps_exact (own) | 0 wrong codes | 0 (every corner), vcm 0.40 to 0.80 V | schematic, comparator extracted | met |
| sampler_toprep (own) | at most 0.1 LSB | 0.062 LSB (ff_hot) | schematic | met |
| model_code_agreement (own) | at most 1 code | 1 (tt, ss_cold, ss_hot) | model beside schematic | met |
| model_start_agreement (own) | -0.25 to 0.25 code | -0.046 (tt) to +0.023 (ss_hot) | model beside schematic | met |
| ota_gain_range (own) | at least 40 dB | 42.7 dB (ff_hot) | schematic | met |
| bias_current_cmp (own) | 2.5 to 10 uA | 3.58 (ss_cold) to 7.21 (ff_hot), ramps of 1, 100 and 1000 us | schematic | met |
| bias_current_ota (own) | 2.5 to 10 uA | 3.56 (ss_cold) to 7.16 (ff_hot), ramps of 1, 100 and 1000 us | schematic | met |
| gen_step_min (own) | at least 5.5 codes | 5.83 (ss_hot, sample 2) | schematic, 5 samples a corner | met |
| gen_step_max (own) | at most 6.5 codes | 6.02 (ff_hot, sample 2) | schematic, 5 samples a corner | met |
| gen_walk (own) | -0.02 to 0.08 code a step | +0.006 to +0.067 (ff_hot) | schematic, 5 samples a corner | met |
| astep_min (own) | at least 5.5 codes | 5.92 (ss_hot) | schematic, comparator extracted | met |
| astep_max (own) | at most 6.5 codes | 5.99 (ff_hot) | schematic, comparator extracted | met |
| start_level (own) | 20 to 22 codes | 21.08 (ss_hot) to 21.57 (ff_hot) | schematic | met |
| gen_tap_settle (own) | at most 4 us | 3.69 us (ss_hot, pin at 1.2 V) | schematic | met |

Corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 110 C) and ff_hot
(1.89 V, 110 C), with the slow corners on high and the fast corner on low resistors and
capacitors. The rows marked own are the project's, beside the specification's:
cmp_offset_sigma_cm holds the offset at 0.3 and 0.6 V in (signoff/comparator.toml), the
locked row at 0.9 V; dc_steps_exact converts full-scale steps both ways after vcm has
settled and levels a quarter LSB from a transition, with the first level after each step on
the side that vcm's slew pushes it to; sampler_toprep is what stays between top and rep once
their switches open, after full-scale steps both ways; the model agreement rows compare every
code of c0..c11 and the start level; gen_step runs the generator, references and sampling
load through a turn; astep is the analog step of the whole circuit's triangle (vtri at the
sampling instants of c0..c11, in codes of vref/256); start runs a conversion of the input pin
at 0 or 1.2 V, the preamble and c0; gen_tap_settle is the time from vref reaching 90 % to
vcmi, vcmw and vstart within 0.1 LSB, so rst_n or test may rise 4 us after vref is valid.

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
datasheet sums the two, about 61 uA.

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

Five planted faults are caught in CI: tests/faults/bias_sense_on_pg.patch (the bias never
starts, row bias_startup), tests/faults/comparator_open_pair_gate.patch (a finger of the
input pair without its gate contact, caught by LVS), tests/faults/cs_extra_unit.patch (Cs
drawn with a seventh unit: the model bench's third period runs past code 254),
tests/faults/bist_window_late.patch (the verdict window opens one conversion late) and
tests/faults/bist_restart_partial.patch (a restart that leaves the verdict logic's counts
and marks set), the last two failing row logic_bench. The crossings of process, supply,
temperature and passives that the specification's ranges allow, and a whole-circuit run with
mismatch at ss_cold, are in doc/corners.md. The design review's findings and their coverage
are in doc/design_review.rst, and the design failures met in doc/failures.md.

signoff/pending lists what is not met or not built, and CI prints it. At this commit it is
empty.

## Layout

![comparator layout](doc/comparator_layout.png)

The comparator, 6382 um2. The input pair is one diffusion of 16 fingers placed A B B A with
a dummy at each end, under the tail mirror's units; the res_high_po loads are 12 straight
segments interleaved A B B A with end dummies; the StrongARM, SR latch and buffers sit
mirrored inside a substrate guard ring. `make gds` builds build/gds/comparator.gds, and
`make doc/comparator_layout.png` redraws the picture.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| vref | analog in | 1.2 V reference, driven through 50 ohm with 100 pF at the pin in the benches; valid 4 us before rst_n or test rises |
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
packages of requirements.txt, builds the controller and the comparator's layout, passes the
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
model run within 45 s.

| bench | what runs | CPU time |
|---|---|---|
| dc | whole circuit, comparator extracted, 13.5 us | 128 s at tt (a) |
| dc_steps | whole circuit, comparator extracted, 35.5 us, 30 conversions | 321 s at tt (a); 224 s with six runs side by side (b) |
| tri | whole circuit, comparator extracted, 19.5 us, then the model's block runs and the model over c0..c11 | 184 to 227 s at the four corners (c) |
| model | offset search, .noise, DAC ac runs, preamble and integrator runs, then three model runs in Icarus | 20 to 30 s a sample, 40 samples (c) |
| sampler_hold | sampler, DAC, comparator and vcm tap, 14 conversions | 59 s at tt (a) |
| gen_step | bias, OTA, integrator, references and sampling load through a turn, 5 samples and the nominal run | 263 s (44 s a run) at tt (a) |
| offset | extracted comparator and bias block, 9-step trip search, 30 samples | 79 s (2.6 s a sample) at tt (a) |
| ota | loop gain in two states and gain over the output range | 20 s at tt (a) |
| startup | bias from three supply ramps | 11 s at tt (a) |
| start | references, bias, OTA, integrator, sampler and DAC to c0, two pin levels | 35 s at tt (a) |
| flow | the controller through the stock OpenROAD flow, two cores | 209 s, 156 s wall (c) |

(a) User time of one `signoff sim signoff/nintri.toml BENCH --corner tt -j 1` on commit
2fd4c7d, with eight benches running side by side. (b) The same for dc_steps on the circuits
of commit 80dab02 with five other whole-circuit runs beside it. (c) As the bench printed it
(cpu_s, or the flow's own count) in the CI run of commit 2fd4c7d, eight runs side by side.
dc_steps is the one whole-circuit run over 5 CPU-minutes when the machine is full; it is
not one of the two runs that the budget names, and CI's total stays within its aim.

CI on commit 2fd4c7d took 14 min 51 s on 8 cores, of which `make test` took 887 s, and
107 (104.5 user and 2.7 system) CPU-minutes in all (from `time` around `.ci/run` on a clean clone with an empty
HOME). A machine with fewer cores takes longer in proportion.

## Files

| folder | contents |
|---|---|
| analog/ | one leaf cell a file, and nintri_analog.sp, which only connects them |
| layout/ | comparator.py, the comparator's layout in klayout.db |
| rtl/ | the controller: nintri_ctrl, nintri_sar, nintri_gen, nintri_bist (verdict), nintri_clkgate |
| flow/ | the controller's set-up for the stock OpenROAD flow (config.mk, SDC, the kit's clock gate) and flow.py, the flow bench |
| benches/ | plain ngspice decks, the d_cosim wrapper, crossings.toml, block benches in benches/blocks/, the model's block decks and Icarus bench in benches/model/, the logic and reset benches in benches/logic/ |
| model/ | the real-number model (nintri_core.sv, nintri_model.sv), modelrun.py (the model and tri benches, DNL and ENOB), params.py (block runs), measure.py (dc, tri, gen_step and start waveforms) and blocks.py (offset trip search, OTA loop gain, bias settling) |
| signoff/ | nintri.toml, comparator.toml, the locked limits copy, pending |
| tests/ | pytest cases, the controller's Icarus bench, cases/, faults/ |
| doc/ | datasheet.md, design_review.rst, failures.md, corners.md, the PNGs (made by `make plots` with doc/plots.py, and `make doc/comparator_layout.png`) |
