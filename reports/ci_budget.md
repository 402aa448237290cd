# CI budget

## 1 Cost of each deck

Every deck that CI runs is listed below with its CPU time at its slowest corner. The signoff decks were run on the extracted netlist as `signoff sim signoff/askdemod.toml BENCH --samples 0` wrote them from the tree of commit e2151cc, again with `/usr/bin/time taskset -c N ngspice -b run.sp`, two at a time on two cores of an otherwise quiet 8-core machine. A unit is one prbs240k run at ff_cold, 31.1 s.

| Deck | Netlist | Slowest corner | CPU, s | Units | Other corners, s |
|---|---|---|---|---|---|
| prbs240k | extracted | ff_cold | 31.1 | 1.00 | 27.1 to 30.8 |
| start_space | extracted | sf_cold | 11.3 | 0.36 | 9.9 to 11.2 |
| start_mark3 | extracted | ff_cold | 12.0 | 0.38 | 10.1 to 11.9 |
| prbs240k (pytest) | xschem | typ only | about 21 | 0.68 | |
| idle_space (pytest) | xschem | ff, 3.3 V, 125 °C only | about 20 | 0.64 | |

The pytest decks were not timed on their own. Their figures are the wall times of `pytest tests/test_bench.py` with the one deck selected, taken while other runs shared the machine. start_space and start_mark3 cost a third of a unit for a quarter of its bits, because they keep the kit's charge tolerance (reports/bench_times.md, section 2.3).

## 2 Runs of each configuration

CI signs off one configuration, signoff/askdemod.toml. Its runs are multiplied out in the following table at the slowest corner of each deck, which overstates every other run.

| Bench | Runs | Of which | CPU, min | On 2 cores, min |
|---|---|---|---|---|
| prbs240k | 47 | 5 corners, ss_hot and sf_cold again at 3.3 V, 40 mismatch samples at typ | 24.4 | 12.2 |
| start_space | 5 | 5 corners | 0.9 | 0.5 |
| start_mark3 | 5 | 5 corners | 1.0 | 0.5 |
| Sign-off in all | 57 | | 26.3 | 13.2 |

signoff/preamp.toml does not exist yet, so the preamplifier's rows are not run.

## 3 Measured CI run

`bash .ci/run` was run on a fresh clone of commit ce3aa0d, with an empty HOME and restricted to two cores with `taskset -c 0,1`. It took 14 min 21 s of wall time (861 s, with 1,582 s of user CPU), passed 180 tests with the one expected xfail, and ended with SIGNOFF OPEN and exit 0. Its parts are given in the following table.

| Step | Wall time, s |
|---|---|
| virtual environment, netlists, layout and KLayout LVS | 22 |
| pytest (180 tests, 2 ngspice decks) | 64 |
| signoff lock, drc, lvs and pex | 15 |
| signoff spec, 57 runs | 760 |
| Whole run | 861 |

The spec step took 760 s against the 792 s of section 2, which counts every run at its slowest corner. The whole run is 45.7 minutes inside the 60.

## 4 Projection to the plan

The plan's budget (Architecture of the Area-Minimised ASK Demodulator Flow, section 11) holds about 137 units once the stretch benches, the faults and the preamplifier land. At the measured unit of 31.1 s they project as follows.

| Step | Units | CPU, min | On 2 cores, min |
|---|---|---|---|
| askdemod spec: prbs240k | 47 | 24.4 | 12.2 |
| askdemod spec: start-up benches | 3.7 | 1.9 | 1.0 |
| askdemod spec: stretch | 10 | 5.2 | 2.6 |
| askdemod faults | 6 | 3.1 | 1.6 |
| preamp spec (schematic) | 70 | 36.3 | 18.1 |
| Runs in all | 136.7 | 70.9 | 35.4 |

With the plan's 19 minutes for installation, tables, sizing, pytest and the layout checks, the whole run is projected at 54.4 minutes on two cores, 5.6 minutes inside the 60. The margin has shrunk by 2.5 minutes since reports/bench_times.md section 4, because the unit grew from 29.1 s to 31.1 s when the stress figures were converged, and it misses the unit target of 30 s by 1.1 s. The preamplifier's 70 units are the largest part and are only an estimate until its benches exist.

## 5 Run with the device tables

The device tables were added to CI with `make luts`. `bash .ci/run` was run on a fresh clone of commit 5ca221f, with an empty HOME and restricted to two cores with `taskset -c 0,1`. It took 31 min 11 s of wall time (1,871 s), passed 250 tests with the one expected xfail, and ended with SIGNOFF OPEN and exit 0. Its parts are given in the following table.

| Step | Wall time, s |
|---|---|
| virtual environment, netlists, layout and KLayout LVS | about 43 |
| device tables and C(V) tables (`make luts`) | 219 |
| pytest (250 tests) | 109 |
| signoff lock, drc, lvs and pex | 27 |
| signoff spec, 57 runs | 1,473 |
| Whole run | 1,871 |

This run was made on another machine than the runs of sections 1 to 3, a 2.0 GHz AMD EPYC host, on which the link decks run about twice as slowly. The prbs240k deck of ff_cold from this run took 60.2 s of CPU when run again alone with `/usr/bin/time taskset -c 3 ngspice -b run.sp`, against 31.1 s in section 1, and the spec step took 1,473 s against 760 s. At a unit of 60.2 s the projection of section 4 becomes 137 minutes of CPU for the runs, 69 minutes on two cores, which is over the 60 minutes before anything else is counted. On such a host the plan's budget holds only if the unit comes down by half or the runs are cut. The device tables take 3.7 minutes of the plan's 6 minutes for tables, sizing, netlists and layout.

## 6 Run with the inner-rail driver

The inner-rail driver doubled the cost of a prbs240k run, because the bench's step went from 5 ns to 2.5 ns (reports/bench_times.md, sections 1 and 2.1). `bash .ci/run` was run on a fresh clone of commit 326f995, with an empty HOME, an environment cleared to PATH, PDK_ROOT and PYTHON_EXE, and restricted to two cores with `taskset -c 0,1`, on the slower host of section 5. It took 32 min 2 s of wall time (1,922 s, with 3,619 s of user CPU), passed 268 tests with the one expected xfail, and ended with SIGNOFF OPEN and exit 0. Its sign-off left 47 prbs240k run folders, as before the redraw. Its parts are given in the following table.

| Step | Wall time, s |
|---|---|
| pytest (268 tests) | 81 |
| signoff spec, 57 runs | 1,681 |
| everything else (virtual environment, device tables, netlists, layout, KLayout LVS, signoff lock, drc, lvs and pex) | 160 |
| Whole run | 1,922 |

On this host the unit is now 69.1 s (prbs240k at ff_cold, two runs at a time on two cores), against 42.7 s for the same deck at the 5 ns step. The 47 prbs240k runs alone take 54 minutes of CPU, 27 minutes on two cores. If the plan's other 90 units (section 4) keep the cost of the 5 ns unit, they add 64 minutes of CPU, 32 minutes on two cores, so the plan's runs are projected at about 59 minutes on two cores and the whole run, with the other steps as measured here, at about 63 minutes, over the 60. The preamplifier's runs and the stretch benches therefore need fewer runs or cheaper settings than the plan gives, and the projection holds only for today's run of 32 minutes.

## 7 Run with the sizer

The sizer re-run (`make size-check`) and the fault m3_cut_to_m4_width were added to CI. `bash .ci/run` was run on a fresh clone of commit 84bf1fc, with an empty HOME, an environment cleared to PATH, PDK_ROOT and PYTHON_EXE, and restricted to two cores with `taskset -c 0,1`, on the host of sections 5 and 6. It took 42 min 29 s of wall time (2,549 s, with 4,594 s of user CPU), passed 424 tests with the five expected xfails, reproduced the committed sizes.toml, and ended with SIGNOFF OPEN and exit 0. Its sign-off left 47 prbs240k run folders. Its parts are given in the following table.

| Step | Wall time, s |
|---|---|
| virtual environment and device tables | about 185 |
| sizing again and comparison (`make size-check`, 1476 evaluations and three Magic drawings) | 120 |
| pytest (424 tests) | 161 |
| signoff spec, 57 runs and the estimate bench | 1,746 |
| signoff faults (beta_swap, and m3_cut_to_m4_width with its build and five prbs240k runs) | 312 |
| everything else (netlists, layout, KLayout LVS, signoff lock, drc, lvs and pex) | about 25 |
| Whole run | 2,549 |

The sizing step takes 2 minutes, and the new fault about 5 of the 5.2 minutes of the faults step. The CI run of commit 7764fc6, without either, took 39 min 37 s on the same host class, so the hosts' spread is as large as the two steps. The run stays under the 50 minutes that the plan asks for, with 7.5 minutes to spare. The stretch benches and the preamplifier's runs do not fit in what is left at today's unit (section 6).

## 8 Run with the shaper thresholds

The bench shaper_thresholds and the rows shaper_hysteresis_min and shaper_hysteresis_max were added, and the fault m3_cut_to_m4_width now fails spec:shaper_hysteresis_max, which signoff simulates alone, so the faulted copy runs five sweeps of the shaper in place of five prbs240k runs. `bash .ci/run` was run on a fresh clone of commit ec7c281, with an empty HOME, an environment cleared to PATH, PDK_ROOT and PYTHON_EXE, and restricted to two cores with `taskset -c 0,1`. It took 40 min 21 s of wall time (2,421 s, with 4,486 s of user CPU), passed 469 tests with the five expected xfails, reproduced the committed sizes.toml, and ended with SIGNOFF OPEN and exit 0. The sign-off left the run folders given in the following table.

| Bench | Run folders | Of which |
|---|---|---|
| prbs240k | 47 | 5 corners, ss_hot and sf_cold again at 3.3 V, 40 mismatch samples at typ |
| start_space | 5 | 5 corners |
| start_mark3 | 5 | 5 corners |
| shaper_thresholds | 5 | 5 corners |
| estimate | 5 | one command, no corner |

The faulted copy of m3_cut_to_m4_width ran shaper_thresholds alone at the five corners. The parts of the run are given in the following table, taken from the times of the files that each step wrote.

| Step | Wall time, s |
|---|---|
| virtual environment | 22 |
| device tables (`make luts`) | 124 |
| sizing again and comparison (`make size-check`) | 97 |
| netlists and layout | 4 |
| pytest (469 tests) | 145 |
| KLayout LVS | 15 |
| signoff spec, 62 runs and the estimate, with lock, drc, lvs and pex alongside | 1,992 |
| signoff faults (beta_swap, and m3_cut_to_m4_width with its build and five sweeps) | 18 |
| Whole run | 2,421 |

The faults step fell from 312 s (section 7) to 18 s, so the fault no longer costs five units. The spec step rose from 1,746 s to 1,992 s although the new bench adds only five sweeps of about 0.6 s of CPU each (reports/bench_times.md, section 2.4), so this host ran the link decks more slowly than the host of section 7. The 62 runs at 1,992 s on two cores put the unit at about 79 s during the run (about 51 units, counting a start-up run as 0.37). The prbs240k deck of ff_cold from this run, run again alone after it with `/usr/bin/time taskset -c 3 ngspice -b run.sp` beside the kit's .spiceinit, took 101 s of CPU, which does not fit the spec step, so the speed of this host also changed from one hour to the next. At either unit the stretch benches and the preamplifier do not fit until the bench step comes down.

## 9 Run after the search for a 5 ns step

No 5 ns setting of prbs240k agreed with the reference, so the bench keeps its 2.5 ns step (reports/bench_times.md, section 5), and the change to CI is the pass rule's 5 mV bound and its cases in pytest. `bash .ci/run` was run on a fresh clone of commit 5a4cf94 with an empty HOME, an environment cleared to PATH, PDK_ROOT and PYTHON_EXE, and restricted to two cores with `taskset -c 0,1`, on the machine of reports/bench_times.md, section 5, with nothing else running. It took 45 min 59 s of wall time (2,759 s, with 5,121 s of user CPU), passed 471 tests with the nine expected xfails, reproduced the committed sizes.toml, and ended with SIGNOFF OPEN and exit 0. The verdicts are those of the run of section 8: spec open on start_space_errors and start_space_first_valid_bit alone, faults 2 of 2 caught, drc, lvs and pex passed. The sign-off left the run folders given in the following table, and no prbs240k run stopped.

| Bench | Run folders | Of which |
|---|---|---|
| prbs240k | 47 | 5 corners, ss_hot and sf_cold again at 3.3 V, 40 mismatch samples at typ |
| start_space | 5 | 5 corners |
| start_mark3 | 5 | 5 corners |
| shaper_thresholds | 5 | 5 corners |
| estimate | 5 | one command, no corner |

The parts of the run are given in the following table, taken from the times of the files that each step wrote.

| Step | Wall time, s |
|---|---|
| virtual environment | 35 |
| device tables (`make luts`) | 152 |
| sizing again and comparison (`make size-check`) | 118 |
| netlists and layout | 4 |
| pytest (471 tests) | 183 |
| KLayout LVS | 27 |
| signoff spec, 62 runs and the estimate, with lock, drc, lvs and pex alongside | 2,219 |
| signoff faults (beta_swap, and m3_cut_to_m4_width with its build and five sweeps) | 21 |
| Whole run | 2,759 |

The spec step took 2,219 s against 1,992 s in section 8. On this machine the prbs240k deck of ff_cold took 104.4 s of CPU alone before the run, and the 62 runs on two cores put the unit at about 90 s during it, so its speed again changed within the hour. The run stays inside the 60 minutes with 14 minutes to spare, and inside the 50 minutes of the plan by 4 minutes. At this unit the stretch benches and the preamplifier's runs do not fit, and no cheaper prbs240k setting that agrees with the reference is known.

## 10 Run with the views and the layout faults

The LEF, the Verilog model, the guard-ring rule and three layout faults were added at commit 4c3c7b1. CI now writes the LEF (`make lef`) before the tests and runs `make guard-ring` and `make verilog` after pytest, and signoff checks the LEF, its rebuilt copy and five faults. `bash .ci/run` was run on a fresh clone of commit 4c3c7b1 as in section 9 (empty HOME, environment cleared to PATH, PDK_ROOT and PYTHON_EXE, `taskset -c 0,1`, nothing else running). It took 45 min 6 s of wall time (4,995 s of user CPU), passed 547 tests with the nine expected xfails, reproduced the committed sizes.toml, and ended with SIGNOFF OPEN and exit 0. spec is open on start_space_errors and start_space_first_valid_bit alone, and lef, rebuilt, drc, lvs and pex pass. The run folders per bench are those of section 9 (prbs240k 47, start_space 5, start_mark3 5, shaper_thresholds 5, estimate 5), and no prbs240k run stopped.

The steps that changed are given in the following table, from the run's own log.

| Step | Wall time, s |
|---|---|
| signoff spec, 62 runs and the estimate | 2,142 |
| signoff faults (five, of which three build the layout again) | 36 |
| Whole run | 2,706 |

In one run of `signoff run signoff/askdemod.toml` in the working tree, during which files of the project were edited, the faults check made a clean baseline of spec again in a copy (`signoff run ... --only =spec -j 1`), with its runs one at a time. It was stopped after 45 minutes. The CI run above, with nothing edited, made no such baseline. The cause was not traced further, and nothing is edited while a sign-off runs.

## 11 Run with the stretch benches

`bash .ci/run` was run on a fresh clone of commit f8d7a58, which runs prbs1m, prbs1m2 and carrier40m in signoff at typ, ss_hot and ff_cold, as in section 9 (empty HOME, environment cleared to PATH, PDK_ROOT and PYTHON_EXE, `taskset -c 0,1`, nothing else running). It passed 638 tests with the nine expected xfails and ended with SIGNOFF OPEN and exit 0, and the three stretch rows were met at all three corners. It took 61 min 29 s of wall time (6,709 s of user CPU), over the 60 minutes. The spec step took 3,020 s against 2,142 s in section 10, and it left prbs240k 47, prbs1m 3, prbs1m2 3, carrier40m 3, start_space 5, start_mark3 5, shaper_thresholds 5 and estimate 5 run folders. The last carrier40m run ran alone at the end of the step.

The nine stretch runs were expected to add about 753 s of CPU (reports/bench_times.md, section 2.5), but the user CPU of the whole run grew by 1,714 s, so the host also ran slower than in section 10. The prbs240k deck of typ took 79.3 s alone on this host two hours earlier. The stretch benches were therefore taken out of signoff/askdemod.toml again, and askdemod-bench:stretch stays on the pending list until their cost fits. carrier40m alone is 2.66 units a run at its converged 1.2 ns step.
