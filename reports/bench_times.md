# Bench times

## 1 Cost of one prbs240k run

One prbs240k run on the extracted netlist (parasitics "rc", 27 transistors, 226 wire resistors, 147 capacitors) costs 26.5 s to 29.1 s of CPU, with ff_cold the slowest corner. The figures below were measured on the decks that `signoff run signoff/askdemod.toml` wrote at commit a2f3271, run again with `/usr/bin/time ngspice -b run.sp` two at a time on two cores of an otherwise quiet 8-core machine, with signoff's own .spiceinit.

| Run | CPU time, s |
|---|---|
| typ | 27.9 |
| ss_hot | 26.7 |
| ff_cold | 29.1 |
| sf_cold | 28.3 |
| fs_hot | 27.6 |
| ss_hot at 3.3 V | 26.7 |
| sf_cold at 3.3 V | 28.4 |
| typ, mismatch samples 1 and 2 | 28.1, 27.6 |

The target of 30 s at the slowest corner is met, by 0.9 s. Two faults of the deck had doubled the earlier figures, and the charge tolerance took off a third of what was left.

- A `.meas` line in a deck that also has a `.control` section makes batch ngspice run the transient a second time after the control section ends, so every earlier CPU figure (88 to 106 s in askdemod v0, 91.1 s and 56.3 s in the measurements that opened the bench repair) counted two transients. The measurements now run as `meas` commands in the control section, after `run`.
- ngspice runs OSDI devices on two OpenMP threads unless `num_threads` is set. signoff sets it to 1, but a deck run outside signoff (the pytest benches) used two cores. The deck now sets `num_threads=1` itself.
- With ngspice's default charge tolerance (1e-14 C) a single run at ff_cold took 44.4 s, with 23,275 of 92,053 time points rejected. At chgtol = 1e-12 no point is rejected and the run takes 29.1 s. The maximum step of 5 ns then sets every step, 53,920 points over 268.75 us, at 3.7 Newton iterations a point. Device evaluation takes about 72 % of the time and the KLU factorisation about 20 %.

## 2 Convergence

The settings of the 240 kb/s family (prbs240k and idle_space, and the start-up benches when they land) were converged against the fine reference of 1 ns maximum step and reltol 1e-4, at the kit's charge tolerance and with the same damping (xmu = 0.3). The pass rule is that of tams.converge: counts equal, idd_ua and latency_ns within 2 % of the reference, iin_peak_ua within 5 %, vol_pct and voh_pct within 0.2 % of VDD, width_error_pct within 0.5 % of a bit, and forward_bias_v and device_voltage_v within 10 mV once they are printed.

The chosen settings (5 ns maximum step, xmu = 0.3, chgtol = 1e-12) were run at every corner with `python3 -m tams.converge prbs240k --runs build/signoff/askdemod/spec/prbs240k --corners ff_cold,typ,ss_hot,sf_cold,fs_hot --jobs 6` at commit a2f3271, six runs at a time, which gave the following table.

| Corner | Settings | CPU s | Points | Rejected | bit_errors | first_valid_bit | idd_ua | latency_ns | iin_peak_ua | vol_pct | width_error_pct |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | bench | 27.9 | 53,920 | 0 | 0 | 2 | 6.233 | 179.8 | 59.54 | 0.0068 | 0.838 |
| ff_cold | reference | 163.4 | 304,775 | 44,933 | 0 | 2 | 6.279 | 182.5 | 58.32 | 0.0048 | 0.821 |
| typ | bench | 27.9 | 53,920 | 0 | 0 | 2 | 4.418 | 235.2 | 56.41 | 0.0160 | 0.599 |
| typ | reference | 151.4 | 293,840 | 43,759 | 0 | 2 | 4.438 | 237.5 | 55.55 | 0.0174 | 0.646 |
| ss_hot | bench | 26.8 | 53,920 | 0 | 0 | 1 | 2.578 | 375.1 | 53.24 | 0.0054 | 3.690 |
| ss_hot | reference | 134.8 | 279,201 | 23,819 | 0 | 1 | 2.589 | 375.1 | 52.78 | 0.0059 | 3.687 |
| sf_cold | bench | 28.0 | 53,920 | 0 | 0 | 2 | 4.343 | 209.8 | 57.14 | 0.0172 | 1.216 |
| sf_cold | reference | 162.3 | 304,799 | 44,477 | 0 | 2 | 4.355 | 210.0 | 56.11 | 0.0163 | 1.111 |
| fs_hot | bench | 26.8 | 53,920 | 0 | 0 | 1 | 3.677 | 337.8 | 55.44 | 0.0053 | 3.989 |
| fs_hot | reference | 130.6 | 278,557 | 19,473 | 0 | 1 | 3.680 | 336.8 | 54.75 | 0.0047 | 4.165 |

Every corner converged. The largest differences are 0.73 % in idd_ua, 1.44 % in latency_ns and 2.10 % in iin_peak_ua (all at ff_cold), 0.18 % of a bit in width_error_pct (fs_hot) and 0.002 % of VDD in vol_pct. voh_pct is 99.999 % or more in every run.

Other settings were tried with `python3 -m tams.converge prbs240k --runs build/study/sim240k --corners ff_cold,typ --trial SETTINGS` (ff_cold and sf_cold for the first two rows), on the decks of the same netlist and with the tool as committed at 7edc3ad and a2f3271. Up to seven runs shared the machine, so their CPU times compare only with each other. Each failure is given against the reference above.

| Trial | CPU s at ff_cold | Verdict |
|---|---|---|
| 5 ns, xmu 0.3, default chgtol (askdemod v0) | 44.4 | not converged at sf_cold: width_error_pct 0.81 % of a bit apart |
| 5 ns, xmu 0.3, chgtol 1e-13 | 28.4 | sf_cold stalled near 126 us and was stopped after 10 minutes |
| 5 ns, xmu 0.3, chgtol 1e-12, reltol 2e-3 | 36.8 | converged, no faster |
| 5.5 ns, xmu 0.3, chgtol 1e-12 | 27.6 | converged at ff_cold, typ, ss_hot and fs_hot; not at sf_cold: width_error_pct 0.63 % of a bit apart |
| 6 ns, xmu 0.3, chgtol 1e-12 | 28.4 | latency_ns 2.28 % apart at ff_cold, 2.08 % at typ |
| 6 ns, xmu 0.2, chgtol 1e-12 | 28.3 | width_error_pct 0.76 % of a bit apart at ff_cold |
| 7.5 ns, xmu 0.3, chgtol 1e-12 | 28.2 | iin_peak_ua 7.9 % apart, width_error_pct 1.5 % of a bit apart |
| 7.5 ns, xmu 0.3, chgtol 1e-12, trtol 1 | 29.3 | latency_ns 4.4 %, iin_peak_ua 6.3 % apart |
| 10 ns, xmu 0.3, chgtol 1e-12, trtol 1 | 35.8 | latency_ns 3.4 %, iin_peak_ua 10.6 % apart |
| 5 ns, gear, chgtol 1e-12 | 34.1 | latency_ns 4.1 %, iin_peak_ua 8.8 % apart |
| 7.5 ns, gear, chgtol 1e-12 | 24.1 | latency_ns 7.9 %, iin_peak_ua 17.2 % apart |

The 5 ns step with xmu = 0.3 and chgtol = 1e-12 is the cheapest setting that converged at all five corners, so it is the one the deck carries (LINK_240K in tams.bench). Note that the stall at sf_cold with chgtol = 1e-13 repeats the one seen inside a whole signoff run, so a charge tolerance between the two was not adopted on the strength of single corners.

## 3 Whole run on two cores

`bash .ci/run` was run on a fresh clone of commit a2f3271, with an empty HOME and restricted to two cores with `taskset -c 0,1`. It took 13 min 27 s of wall time (807 s, with 1,470 s of user CPU), passed 133 tests with the one expected xfail, and ended with SIGNOFF OPEN and exit 0. Its sign-off ran 47 prbs240k runs (five corners, ss_hot and sf_cold again at 3.3 V, and 40 mismatch samples at typ) in 711 s. Everything else, the installation of the virtual environment, netlists, layout, pytest (54 s), the KLayout LVS and signoff's drc, lvs and pex, took the remaining 96 s. The target of 35 minutes is met.

## 4 Budget projection

The following table projects the CI budget of the plan (architecture section 11) at the measured unit of 29.1 s of CPU, one prbs240k run at ff_cold. The prbs240k row counts the 47 runs of today; the others count the runs that the plan gives for benches not written yet.

| Step | Units | CPU, min | On 2 cores, min |
|---|---|---|---|
| askdemod spec: prbs240k | 47 | 22.8 | 11.4 |
| askdemod spec: start-up benches | 2.5 | 1.2 | 0.6 |
| askdemod spec: stretch | 10 | 4.9 | 2.4 |
| askdemod faults | 6 | 2.9 | 1.5 |
| preamp spec (schematic) | 70 | 34.0 | 17.0 |
| Runs in all | 135.5 | 65.7 | 32.9 |

With the plan's 19 minutes for installation, tables, sizing, pytest and the layout checks, the whole run is projected at 51.9 minutes on two cores, 8.1 minutes inside the 60. The preamplifier's 70 units are the largest part and are only an estimate until its benches exist.
