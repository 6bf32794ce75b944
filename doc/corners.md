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

## Runs

Every figure below is ngspice on the schematic, with the circuits of the commit that
carries this page (the comparator too is simulated from its schematic here), run on
2026-12-23 by

```
make crossings
signoff sim benches/crossings.toml tri --corner ff_cold_hv,ff_hot_lv,fs_cold,sf_cold,ss_cold_rclo --samples 0 -j 2
```

`make crossings` runs offset over 10 fixed-seed samples (CROSS_SAMPLES), then ota, startup
at both ramps, gen_step and start at both pin levels at each crossing into
build/crossings/NAME/, then tri at CROSS_WORST (default ff_hot_rchi). It goes on past a
missed row and lists, in build/crossings/summary.txt, every row missed or not measured that
signoff/pending does not hold; such a row fails the target once all runs are done. This
run ended with an empty summary: model_agreement is not measured in the tri runs, as at
every corner, since the model is not built. The second command ran tri at the other five
crossings. The crossings are judged on the project's own rows too (analog steps 5.5 to
6.5 codes, start level 20 to 22 codes, tap settling at most 4 us). benches/crossings.toml
now includes signoff/nintri.toml, so its benches and rows cannot drift from CI's, and a
later `make crossings` simulates the comparator from its extracted layout; the runs
recorded here had the same benches and bounds in a copy, with the comparator's schematic.

An earlier run of the same target on the generator of commit 7f07cd2, whose Cs still
charged to vcm, found every row met too, with first analog steps of up to 6.67 codes at
ff_hot_rchi while vcm recovered from the kick that the start of the self-test gives it
(D1 in doc/design_review.rst). The tables below replace it.

CPU time, user time on this machine: `make crossings` about 10 CPU-minutes on two cores;
at fs_cold offset takes 3.3 s a sample, ota 11 s, startup 2.5 s for both ramps, gen_step
34 s, start 10 s a pin level, and tri about 95 s a run.

## Comparator offset

Sigma of the first 10 fixed-seed samples at each crossing (row cmp_offset_sigma: sigma at
most 4 mV over 30 samples, judged on the extracted layout at the four corners).

| crossing | samples | sigma (mV) | lowest (mV) | highest (mV) |
|---|---|---|---|---|
| ff_cold_hv | 10 | 1.74 | -3.27 | 2.98 |
| ff_hot_lv | 10 | 2.15 | -3.99 | 3.58 |
| ss_cold_rclo | 10 | 1.51 | -2.72 | 2.51 |
| ff_hot_rchi | 10 | 1.80 | -3.58 | 2.63 |
| sf_cold | 10 | 1.30 | -2.43 | 1.61 |
| fs_cold | 10 | 1.29 | -2.63 | 1.92 |

The fast crossings give the largest sigma, the skewed cold ones the least, as on the
circuit of 7f07cd2, whose StrongARM cross pairs were half as wide (2.77 mV at ff_hot_lv
then).

## OTA

Phase margin and unity-gain frequency are the worst of the integrating and the reset loop;
gain_min_db is the least open-loop gain over 0.08 to 1.2 V out (rows ota_pm, at least
60 deg, and ota_gain_range, at least 40 dB).

| crossing | pm_deg | ugf_mhz | gain_db | gain_min_db |
|---|---|---|---|---|
| ff_cold_hv | 73.1 | 10.78 | 75.5 | 55.8 |
| ff_hot_lv | 68.4 | 7.44 | 74.2 | 45.2 |
| ss_cold_rclo | 72.4 | 10.18 | 75.3 | 55.9 |
| ff_hot_rchi | 79.3 | 6.42 | 74.5 | 45.3 |
| sf_cold | 84.2 | 8.94 | 75.0 | 55.8 |
| fs_cold | 84.1 | 8.77 | 75.4 | 55.7 |

The least phase margin is 68.4 deg at ff_hot_lv, the fast corner at the low supply; on the
integrator of 7f07cd2 it was 64.6 deg there. The least gain over the output range is at the
hot crossings, 45.2 and 45.3 dB. The bench feeds the OTA 5 uA from its own source, so these
figures do not follow the bias current of the table below.

## Bias start-up

Settling time after vdd reaches 90 %, for supply ramps of 1 and 100 us, and the two
output currents at the end of the slow ramp (row bias_startup: at most 20 us, 999 if it
never starts; rows bias_current_cmp and bias_current_ota: 2.5 to 10 uA).

| crossing | settle_us, 1 us ramp | settle_us, 100 us ramp | icmp_ua | iota_ua |
|---|---|---|---|---|
| ff_cold_hv | 0.20 | 3.27 | 5.12 | 5.08 |
| ff_hot_lv | 0.10 | 0.20 | 7.07 | 7.02 |
| ss_cold_rclo | 0.23 | 3.36 | 5.03 | 5.01 |
| ff_hot_rchi | 0.19 | 0.13 | 5.15 | 5.11 |
| sf_cold | 0.30 | 3.74 | 3.51 | 3.50 |
| fs_cold | 0.28 | 3.20 | 3.63 | 3.57 |

The bias starts at every crossing within 3.8 us of the 100 us ramp reaching 90 %, the
longest at sf_cold. Its current runs from 3.5 uA at the skewed cold crossings with high
resistors to 7.1 uA at ff_hot_lv with low ones.

tests/faults/bias_sense_on_pg.patch plants a slip in analog/bias.sp: the start-up sense
device's gate on pg, the pmos mirror's gate, in place of ng. Applied to a copy of the
project, at tt the bias never starts on either ramp: settle_us is 999 at 1 and 100 us and
bias_startup fails. It never starts at ss_cold or at the four cold crossings either, nor at
ss_hot on the 1 us ramp. It starts all the same at ss_hot on the 100 us ramp, and at
ff_hot, ff_hot_lv and ff_hot_rchi within 9.2 to 15.2 us, where it settles at 37 to 48 uA a
branch: the rows bias_current_cmp and bias_current_ota catch that case.

## Generator steps

The analog generator through one turn on the real references and sampling load, in codes
of vref/256 (rows gen_step_min, at least 5.5; gen_step_max, at most 6.5; gen_walk, -0.02 to
0.08). Nominal devices; the four corners run 5 mismatch samples each in CI.

| crossing | step_min_code | step_max_code | walk_code | up_code | down_code | vcmw pump (mV) |
|---|---|---|---|---|---|---|
| ff_cold_hv | 5.92 | 5.99 | +0.034 | 5.99 | -5.93 | 0.70 |
| ff_hot_lv | 5.90 | 5.99 | +0.035 | 5.98 | -5.92 | 0.77 |
| ss_cold_rclo | 5.93 | 6.00 | +0.035 | 6.00 | -5.93 | 0.68 |
| ff_hot_rchi | 5.84 | 5.99 | +0.034 | 5.92 | -5.87 | 2.05 |
| sf_cold | 5.86 | 5.98 | +0.033 | 5.93 | -5.88 | 2.10 |
| fs_cold | 5.86 | 5.99 | +0.034 | 5.93 | -5.88 | 1.94 |

The steps stay within 5.84 to 6.00 codes and the walk within +0.033 to +0.035 code a step,
against 5.75 to 6.46 and -0.006 to +0.046 on the generator of 7f07cd2.

## Start level

The start bench converts the input pin at 0 or 1.2 V, then runs the preamble and samples
c0 (rows start_level, 20 to 22 codes, and gen_tap_settle, at most 4 us).

| crossing | start_code, pin 0 V | start_code, pin 1.2 V | slowest tap settles (us) |
|---|---|---|---|
| ff_cold_hv | 21.63 | 21.63 | 1.73 |
| ff_hot_lv | 21.46 | 21.47 | 1.91 |
| ss_cold_rclo | 21.58 | 21.58 | 1.76 |
| ff_hot_rchi | 21.12 | 21.07 | 3.75 |
| sf_cold | 21.41 | 21.35 | 3.52 |
| fs_cold | 21.33 | 21.29 | 3.66 |

The slowest tap is vcmw, with the pin at 1.2 V, at the crossings with high resistors; the
least margin is 0.25 us at ff_hot_rchi.

## Self-test from reset

Codes c0 to c11 of the whole circuit in test mode, the code steps, the analog steps (vtri
at the sampling instants, in codes of vref/256) and vcm at c0 (rows step_min, at least 5,
step_max, at most 7, astep_min and astep_max, 5.5 to 6.5).

| crossing | codes c0 to c11 | step_min | step_max | analog step (codes) | vcm at c0 (V) |
|---|---|---|---|---|---|
| ff_cold_hv | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.990 to 5.996 | 0.520 |
| ff_hot_lv | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.981 to 5.987 | 0.513 |
| ss_cold_rclo | 21 27 33 39 45 51 57 63 69 75 81 87 | 6 | 6 | 5.997 to 6.002 | 0.525 |
| ff_hot_rchi | 20 26 32 38 44 50 56 62 68 74 80 86 | 6 | 6 | 5.906 to 5.918 | 0.435 |
| sf_cold | 21 27 33 39 45 51 56 62 68 74 80 86 | 5 | 6 | 5.922 to 5.938 | 0.452 |
| fs_cold | 21 27 33 39 45 50 56 62 68 74 80 86 | 5 | 6 | 5.921 to 5.941 | 0.451 |

vcm is still kicked down by the start of the self-test, to 0.435 V at ff_hot_rchi, but the
triangle no longer sees it: the analog step varies by less than 0.02 code over c0..c11 at
any crossing. CROSS_WORST stays ff_hot_rchi, the crossing with the smallest analog step and
start level.

## Mismatch on the whole circuit

`make tri-mc` runs the whole-circuit self-test at ss_cold over 5 fixed-seed mismatch
samples, outside CI (benches/blocks/blocks.toml, rows tri_step_min_mc and
tri_step_max_mc). The run below had the comparator's schematic; blocks.toml now includes
signoff/nintri.toml, so a later run simulates its extracted layout. It took 10.5
CPU-minutes, 3.6 minutes on four cores.

| run | codes c0 to c11 | step_min | step_max | analog step (codes) | start level (codes) |
|---|---|---|---|---|---|
| nominal | 21 27 33 39 45 51 56 62 68 74 80 86 | 5 | 6 | 5.926 to 5.943 | 21.38 |
| sample 1 | 21 27 33 39 45 51 57 64 69 75 81 87 | 5 | 7 | 5.944 to 5.956 | 21.36 |
| sample 2 | 22 28 34 40 45 51 57 63 69 75 81 87 | 5 | 6 | 5.948 to 5.963 | 21.35 |
| sample 3 | 20 26 32 38 44 50 56 62 68 74 80 85 | 5 | 6 | 5.914 to 5.925 | 21.63 |
| sample 4 | 20 26 32 38 44 50 56 62 68 73 79 85 | 5 | 6 | 5.921 to 5.935 | 21.41 |
| sample 5 | 21 27 33 38 44 50 56 62 68 74 80 86 | 5 | 6 | 5.919 to 5.937 | 21.37 |

Every sample keeps its code steps within 5 to 7. The analog step stays within 5.91 to 5.97
codes, so the code steps of 5 and 7 come from the converter's own transition levels under
mismatch (comparator offset and DAC ratios), which move c0 between 20 and 22 while the
analog start level stays at 21.35 to 21.63 codes.
