# Recorded sweeps

Three make targets run outside CI and print results for the records: the ripple phase sweep of the calibrate bench, the range crossings of the shortest benches and the power-up wait. All take their decks from `signoff sim`, so every run simulates the same cells, layouts, models and corners as the sign-off configuration. A run on another seed or ripple delay is a copy of a signoff deck with only `.option seed` or `.param ripple_delay` changed (and `release_wait` as in section 3), run by ngspice on one thread. The calibrate bench is a command, so its run folder is copied whole: the seed is changed in the `header.spice` that signoff put beside the decks, the folder's own `.spiceinit` is read, and only the whole-circuit deck `run.sp` is run again.

## 1 Ripple phase

The calibrate bench puts a 50 mVpp, 25 MHz square ripple on VDD through 2 ohm. Its delay is the parameter `ripple_delay` in `bench/fixture.inc`, and 9.55 ns centres the ripple edges on the rising clock edges. `make ripple-phase` moves the ripple over its whole 40 ns period in 2.5 ns steps. The phase is the time from the rising clock edge to the ripple's rising edge, so a phase p runs with `ripple_delay` = 9.55 ns + p.

Each corner runs on the seed with the largest untrimmed offset magnitude (trim.untrimmed_mv) among seeds 1 to 20 of the trim bench, the lower seed on a tie. The sweep then needs the following runs.

| step | runs | bench |
|---|---|---|
| seed scan, tt, ss_cold and ff_hot | 63 (20 seeds and the nominal run at each corner) | trim |
| signoff decks | 6 (seeds 1 and 2 at each corner) | calibrate |
| phases | 48, less any run that a signoff deck already is | calibrate |

The table printed holds corner, seed, phase, ripple_shift_mv and residual_mv, and its last line names the worst phase over all corners. `build/sweep/ripple_phase/phases.csv` keeps the same rows.

## 2 Range crossings

`make crossings` runs trim, delay and function on nominal devices, and calibrate on the worst seed of the nearest locked corner, at four cases of `bench/sweep/crossings.toml`.

| case | process | vdd (V) | temp (C) | res, cap | vcm (V) | seed from |
|---|---|---|---|---|---|---|
| ss_cold_res_low | ss | 1.7 | -20 | low | 0.9 | ss_cold |
| ff_hot_1v7 | ff | 1.7 | 85 | low | 0.9 | ff_hot |
| ss_cold_cm_0v9 | ss | 1.7 | -20 | high | 0.9 | ss_cold |
| ss_cold_cm_1v15 | ss | 1.7 | -20 | high | 1.15 | ss_cold |

The common mode is a corner parameter, which signoff writes after the decks' own `.param vcm = 0.9`, and the script checks that each deck that ran holds the case's value. Calibration always uses the 0.9 V level of the fixture.

Each figure is judged against every row of `signoff/chukar.limits.toml` that names it, other than stretch rows. Nominal runs are judged by the rows without samples and the calibrate run by the seeded rows. A row that the specification states at tt only (function_typical, power) is applied at every case as well. The last lines name each case that misses a limit.

## 3 Power-up wait

`make power-up` scans the trim bench for each corner's worst seed, as the ripple sweep does, and takes the power_up and calibrate decks of seeds 1 and 2 from `signoff sim`. On the worst die it reruns the calibrate deck from the operating point for the reference code, and the power_up deck with rst_n released 0.3, 1, 2, 3, 4, 5, 6, 7, 8 and 10 us after the supply ramp. signoff writes a row's `release_wait` beside the deck's own default, so each rerun sets it again just before `.end`, where ngspice keeps it, and the wait that the run printed is checked against the one asked for. A wait holds where the residual meets the power_up row and the code equals the reference code. The last line gives the shortest wait from which every longer wait holds at every corner, and the target fails where the longest wait misses. `build/sweep/power_up/power_up.csv` keeps the table.

## 4 Running

The commands are given in the table below.

| command | what it does |
|---|---|
| `make ripple-phase` | the whole sweep, 6 runs at a time |
| `make crossings` | every case and bench, 6 runs at a time |
| `make ripple-phase SWEEP_JOBS=2 SWEEP_OPTIONS="--corners tt --phases 2 --samples 2"` | a short check of the sweep |
| `make crossings SWEEP_JOBS=2 SWEEP_OPTIONS="--cases ff_hot_1v7 --benches trim,delay"` | a short check of the crossings |
| `make power-up` | every corner and wait, after the trim scan |
| `make power-up SWEEP_JOBS=2 SWEEP_OPTIONS="--corners tt --seeds tt=16 --waits 0.3,6"` | a short check of the power-up sweep |

`SWEEP_JOBS` sets the number of parallel runs. Output goes to `build/sweep/`, which each target empties first. A target fails when any run exits non-zero, logs an ngspice error outside the bench's may_fail measures, or leaves a figure missing or garbled. signoff sim also exits 1 while a row fails or has no figure, so only a worse exit from it stops a target. The tests are run with `python3 -m pytest -q tests/sweep`.
