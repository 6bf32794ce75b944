# Corner crossings

The four corners of signoff/nintri.limits.toml move process, supply, temperature and the
passives together: slow transistors with high resistors and capacitors at 1.71 V, fast
ones with low passives at 1.89 V. The six crossings in benches/crossings.toml take those
apart, as the ranges of the specification allow. Each block's shortest bench runs once at
each of them, and the whole-circuit self-test at each of them too.

| crossing | process | vdd | temp | res, cap | what it crosses |
|---|---|---|---|---|---|
| ff_cold_hv | ff | 1.89 V | -40 C | low | fast corner at the cold end: strongest switches, most injection |
| ff_hot_lv | ff | 1.71 V | 110 C | low | fast corner at the low supply: leakage with the least headroom |
| ss_cold_rclo | ss | 1.71 V | -40 C | low | slow transistors against low passives |
| ff_hot_rchi | ff | 1.89 V | 110 C | high | fast transistors against high passives |
| sf_cold | sf | 1.71 V | -40 C | high | slow n, fast p, cold, low supply |
| fs_cold | fs | 1.71 V | -40 C | high | fast n, slow p, cold, low supply |

The two skewed crossings take high passives: high resistors give the bias its least
current and high capacitors the heaviest loads, on switches whose one half is slow. The
slow-and-cold case with low passives is ss_cold_rclo. The two fast crossings in supply and
temperature keep the low passives of the fast corner. All crossings hold vref at 1.2 V.

## Runs on the drawn cells

`make crossings` and `make tri-mc` on the circuits of commit db90875 (the same circuits as
the CI run of bb5464e: comparator, DAC array and switch row, sampler and integrator
extracted, the other blocks on their schematics), run on 2026-12-23 outside CI, with the two
targets side by side. The target `make crossings` ended in an error, as it must when a row
outside signoff/pending is missed: start_level at ff_cold_hv. gen_tap_settle, open in
signoff/pending, missed at three crossings too.

| crossing | offset sigma (10 samples) | ota_pm | gain_min | start level (pin 0 / 1.2 V) | tap settling (pin 1.2 V) | generator step min / max, walk (nominal) |
|---|---|---|---|---|---|---|
| ff_cold_hv | 1.31 mV | 66.1 deg | 55.7 dB | 22.055 / **22.056** (missed, at most 22) | 2.19 us | 5.892 / 6.054, +0.040 |
| ff_hot_lv | 1.24 mV | 65.7 deg | 42.6 dB | 21.651 / 21.656 | 2.40 us | 5.870 / 6.055, +0.046 |
| ss_cold_rclo | 1.27 mV | 66.0 deg | 55.9 dB | 21.91 | 2.19 us | 5.900 / 6.052, +0.038 |
| ff_hot_rchi | 1.32 mV | 73.2 deg | 45.2 dB | 21.37 | **4.36 us** (missed, open) | 5.804 / 6.054, +0.038 |
| sf_cold | 1.37 mV | 72.6 deg | 57.7 dB | 21.68 | **4.09 us** (missed, open) | 5.827 / 6.042, +0.031 |
| fs_cold | 1.29 mV | 72.8 deg | 57.7 dB | 21.46 | **4.16 us** (missed, open) | 5.827 / 6.051, +0.032 |

bias_startup (at most 20 us) and the bias currents (2.5 to 10 uA) were met at every crossing:
3.2 to 3.7 us at the slow ramps, 3.51 to 7.07 uA. The whole-circuit self-test at
ff_hot_rchi, the target's worst crossing, read c0..c11 with steps 5 to 6, analog steps 5.84 to
5.88 codes, start level 21.23, and the model beside it within one code (model_start_agreement
+0.110 code).

`make tri-mc` (ss_cold, 5 fixed-seed mismatch samples and the nominal run): steps 5 to 6 in
every sample (rows tri_step_min_mc and tri_step_max_mc met), analog steps 5.83 to 5.91 codes,
start level 21.53 to 21.84 codes.

The start level at ff_cold_hv is 0.056 code over its limit. The cause found with the drawn
integrator (doc/failures.md, "Generator rows with the drawn integrator extracted") is that at
the end of reset the series switch joins out to co before the unity-gain switch opens; the
drawn layout's order of the two drivers brought ff_hot from 22.45 to 21.96, and the fast, cold,
high-supply crossing is still over. It stands in signoff/pending as the project's own row
crossings:start_level:ff_cold_hv.

The tables below are the earlier runs on the schematics, with only the comparator drawn.

## Earlier runs, comparator drawn


Every figure below is ngspice on the schematic with the comparator's extracted layout, on
the circuits of commit 2fd4c7d, run on 2026-12-23 outside CI by

```
make crossings
signoff sim benches/crossings.toml tri --corner ff_cold_hv,ff_hot_lv,fs_cold,sf_cold,ss_cold_rclo --samples 0 -j 5 --out build/crossings/tri_rest
signoff sim benches/crossings.toml dc_steps --corner NAME    (each crossing)
make tri-mc
```

`make crossings` runs offset over 10 fixed-seed samples (CROSS_SAMPLES), then ota, startup
at three ramps, gen_step and start at both pin levels at each crossing into
build/crossings/NAME/, then tri at CROSS_WORST (default ff_hot_rchi). It goes on past a
missed row and lists, in build/crossings/summary.txt, every row missed or not measured that
signoff/pending does not hold; such a row fails the target once all runs are done. In this
run every row printed was met. The target still ended in an error, because the second
command was started while it ran and wrote its log into build/crossings: the summary listed
that log as "no row judged" while it was still running. Once that run had ended, every row
in every log under build/crossings read met. The dc-steps deck ran at each crossing by
itself (the circuit of commit 80dab02, which has the same circuits with the first level
after the step up at 254.75 LSB; the first level at 254.25 LSB was run at the four corners
only). The crossings are judged on the project's own rows too (analog steps 5.5 to 6.5
codes, start level 20 to 22 codes, tap settling at most 4 us, dc steps exact).
benches/crossings.toml includes signoff/nintri.toml, so its benches and rows are CI's.

Earlier runs of the same target, on the generator of commit 7f07cd2 and on the comparator
and OTA before they took the bias block's own current, found every row met too; the tables
below replace them.

CPU time, user time of the runs above with up to eight runs side by side: tri 204 to 265 s
a crossing, dc_steps about 4 minutes a crossing, gen_step and start well under a minute.

### Comparator offset

Sigma of the first 10 fixed-seed samples at each crossing, with the bias block's own
current, at 0.9 V in (row cmp_offset_sigma: sigma at most 4 mV over 30 samples, judged on
the extracted layout at the four corners).

| crossing | samples | sigma (mV) | lowest (mV) | highest (mV) | bias current (uA) |
|---|---|---|---|---|---|
| ff_cold_hv | 10 | 1.31 | -2.23 | 1.68 | 4.58 to 5.39 |
| ff_hot_lv | 10 | 1.24 | -2.30 | 1.37 | 6.61 to 7.34 |
| ss_cold_rclo | 10 | 1.27 | -2.30 | 1.37 | 4.46 to 5.40 |
| ff_hot_rchi | 10 | 1.32 | -2.30 | 1.76 | 4.78 to 5.37 |
| sf_cold | 10 | 1.37 | -2.30 | 1.68 | 3.03 to 3.83 |
| fs_cold | 10 | 1.29 | -1.76 | 1.99 | 3.21 to 3.82 |

The sigma stays within 1.24 to 1.37 mV at every crossing, against 1.52 to 1.57 mV over 30
samples at the four corners.

### OTA

Phase margin and unity-gain frequency are the worst of the integrating and the reset loop;
gain_min_db is the least open-loop gain over 0.08 to 1.2 V out (rows ota_pm, at least
60 deg, and ota_gain_range, at least 40 dB). The OTA takes the bias block's own current.

| crossing | pm_deg | ugf_mhz | gain_db | gain_min_db |
|---|---|---|---|---|
| ff_cold_hv | 72.7 | 10.88 | 80.9 | 55.7 |
| ff_hot_lv | 71.9 | 10.03 | 79.7 | 42.5 |
| ss_cold_rclo | 72.2 | 10.10 | 80.7 | 55.9 |
| ff_hot_rchi | 78.4 | 6.49 | 79.9 | 45.2 |
| sf_cold | 77.7 | 5.98 | 79.6 | 57.7 |
| fs_cold | 77.8 | 6.09 | 80.2 | 57.7 |

The least phase margin is 71.9 deg at ff_hot_lv, the fast corner at the low supply, and the
least gain over the output range 42.5 dB there too, where the bias gives its highest
current (7.0 uA).

### Bias start-up

Settling time after vdd reaches 90 %, for supply ramps of 1 us, 100 us and 1 ms, and the
two output currents at the end of the 100 us ramp (row bias_startup: at most 20 us on the
1 and 100 us ramps, 999 if it never starts; rows bias_current_cmp and bias_current_ota:
2.5 to 10 uA on all three).

| crossing | settle_us, 1 us ramp | settle_us, 100 us ramp | settle_us, 1 ms ramp | icmp_ua | iota_ua |
|---|---|---|---|---|---|
| ff_cold_hv | 0.20 | 3.27 | 35.0 | 5.12 | 5.08 |
| ff_hot_lv | 0.10 | 0.20 | 4.1 | 7.07 | 7.02 |
| ss_cold_rclo | 0.23 | 3.35 | 35.9 | 5.03 | 5.01 |
| ff_hot_rchi | 0.18 | 0.12 | 4.6 | 5.15 | 5.11 |
| sf_cold | 0.30 | 3.73 | 40.2 | 3.51 | 3.50 |
| fs_cold | 0.28 | 3.19 | 35.1 | 3.63 | 3.57 |

The bias starts at every crossing within 3.8 us of the 100 us ramp reaching 90 %. On the
1 ms ramp its settling time follows the ramp's last 10 % (100 us), so bias_startup is not
held there; the current rows are. Its current runs from 3.5 uA at the skewed cold crossings
with high resistors to 7.1 uA at ff_hot_lv with low ones.

tests/faults/bias_sense_on_pg.patch plants a slip in analog/bias.sp: the start-up sense
device's gate on pg, the pmos mirror's gate, in place of ng. Applied to a copy of the
project, at tt the bias never starts on either ramp: settle_us is 999 at 1 and 100 us and
bias_startup fails. On an earlier circuit it never started at ss_cold or at the four cold
crossings either, nor at ss_hot on the 1 us ramp, and started at the hot fast crossings at
37 to 48 uA a branch, which the current rows catch; that scan was not repeated here.

### Generator steps

The analog generator through one turn on the real references and sampling load, in codes
of vref/256 (rows gen_step_min, at least 5.5; gen_step_max, at most 6.5; gen_walk, -0.02 to
0.08). Nominal devices; the four corners run 5 mismatch samples each in CI.

| crossing | step_min_code | step_max_code | walk_code | up_code | down_code | vcmw pump (mV) |
|---|---|---|---|---|---|---|
| ff_cold_hv | 5.92 | 6.00 | +0.034 | 5.99 | -5.93 | 0.70 |
| ff_hot_lv | 5.90 | 5.99 | +0.035 | 5.98 | -5.92 | 0.77 |
| ss_cold_rclo | 5.93 | 6.00 | +0.035 | 6.00 | -5.93 | 0.68 |
| ff_hot_rchi | 5.84 | 5.99 | +0.033 | 5.92 | -5.87 | 2.05 |
| sf_cold | 5.86 | 5.98 | +0.033 | 5.93 | -5.88 | 2.08 |
| fs_cold | 5.86 | 5.99 | +0.034 | 5.93 | -5.88 | 1.94 |

The steps stay within 5.84 to 6.00 codes and the walk within +0.033 to +0.035 code a step.

### Start level

The start bench converts the input pin at 0 or 1.2 V, then runs the preamble and samples
c0 (rows start_level, 20 to 22 codes, and gen_tap_settle, at most 4 us).

| crossing | start_code, pin 0 V | start_code, pin 1.2 V | slowest tap settles (us) |
|---|---|---|---|
| ff_cold_hv | 21.62 | 21.62 | 1.72 |
| ff_hot_lv | 21.45 | 21.46 | 1.91 |
| ss_cold_rclo | 21.59 | 21.59 | 1.76 |
| ff_hot_rchi | 21.11 | 21.06 | 3.74 |
| sf_cold | 21.41 | 21.35 | 3.52 |
| fs_cold | 21.31 | 21.29 | 3.65 |

The slowest tap is vcmw, with the pin at 1.2 V, at the crossings with high resistors; the
least margin is 0.26 us at ff_hot_rchi.

### DC steps

The dc-steps deck at each crossing: full-scale steps both ways and levels a quarter LSB from
a transition, nominal devices (row dc_steps_exact, 0 wrong codes).

| crossing | wrong codes | vcm over the run (V) |
|---|---|---|
| ff_cold_hv | 0 | 0.409 to 0.796 |
| ff_hot_lv | 0 | 0.410 to 0.794 |
| ss_cold_rclo | 0 | 0.409 to 0.797 |
| ff_hot_rchi | 0 | 0.402 to 0.789 |
| sf_cold | 0 | 0.404 to 0.800 |
| fs_cold | 0 | 0.404 to 0.799 |

On the sampler and DAC of commit 27825cb the same deck gave 5 wrong codes at ff_hot_lv and
2 at sf_cold (design review H2).

### Self-test from reset

Codes c0 to c11 of the whole circuit in test mode, the code steps, the analog steps (vtri
at the sampling instants, in codes of vref/256) and vcm at c0 (rows step_min, at least 5,
step_max, at most 7, astep_min and astep_max, 5.5 to 6.5).

| crossing | codes c0 to c11 | step_min | step_max | analog step (codes) | vcm at c0 (V) |
|---|---|---|---|---|---|
| ff_cold_hv | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.989 to 5.998 | 0.512 |
| ff_hot_lv | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.981 to 5.986 | 0.503 |
| ss_cold_rclo | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.995 to 5.999 | 0.518 |
| ff_hot_rchi | 21 27 32 38 44 50 56 62 68 74 80 86 | 5 | 6 | 5.906 to 5.919 | 0.414 |
| sf_cold | 21 27 33 39 45 50 56 62 68 74 80 86 | 5 | 6 | 5.918 to 5.937 | 0.433 |
| fs_cold | 21 27 33 39 45 50 56 62 68 74 80 86 | 5 | 6 | 5.923 to 5.941 | 0.432 |

vcm is kicked down by the start of the self-test, to 0.414 V at ff_hot_rchi, but the
triangle does not see it: the analog step varies by less than 0.02 code over c0..c11 at any
crossing. The model beside it agrees within one code on every code (model_code_agreement)
and within 0.07 code on the start level. CROSS_WORST stays ff_hot_rchi, the crossing with
the smallest analog step and start level.

### Mismatch on the whole circuit

`make tri-mc` runs the whole-circuit self-test at ss_cold over 5 fixed-seed mismatch
samples, outside CI (benches/blocks/blocks.toml, rows tri_step_min_mc and
tri_step_max_mc), with the comparator's extracted layout. It took 4 to 5 CPU-minutes a run,
with three runs side by side.

| run | codes c0 to c11 | step_min | step_max | analog step (codes) | start level (codes) |
|---|---|---|---|---|---|
| nominal | 21 27 33 39 45 51 56 62 68 74 80 86 | 5 | 6 | 5.926 to 5.942 | 21.38 |
| sample 1 | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.929 to 5.940 | 21.35 |
| sample 2 | 21 27 33 39 45 50 56 62 68 74 80 86 | 5 | 6 | 5.908 to 5.926 | 21.36 |
| sample 3 | 21 27 33 39 44 50 56 62 68 74 80 86 | 5 | 6 | 5.921 to 5.936 | 21.63 |
| sample 4 | 20 26 32 38 44 50 56 62 68 74 79 85 | 5 | 6 | 5.897 to 5.911 | 21.41 |
| sample 5 | 21 27 32 38 44 50 56 62 68 74 80 86 | 5 | 6 | 5.934 to 5.949 | 21.34 |

Every sample keeps its code steps within 5 to 7. The analog step stays within 5.90 to 5.95
codes, so the code steps of 5 come from the converter's own transition levels under
mismatch (comparator offset and DAC ratios), which move c0 between 20 and 21 while the
analog start level stays at 21.34 to 21.63 codes.
