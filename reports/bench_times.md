# Bench times

## 1 Cost of one prbs240k run

One prbs240k run on the extracted netlist (parasitics "rc", 27 transistors, 226 wire resistors, 147 capacitors) costs 26.8 s to 31.1 s of CPU, with ff_cold the slowest corner. The figures below were measured on the decks that `signoff sim signoff/askdemod.toml prbs240k --samples 0` wrote from the tree of commit e2151cc, with the bench settings of section 2, run again with `/usr/bin/time taskset -c N ngspice -b run.sp` two at a time on two cores of an otherwise quiet 8-core machine, with signoff's own .spiceinit. Each run includes the device listing, the save list written by tams.stress and the 41 MB raw file of the stress nodes.

| Run | CPU time, s |
|---|---|
| ff_cold | 31.1 |
| sf_cold | 30.8 |
| typ | 28.7 |
| fs_hot | 27.1 |
| ss_hot | 27.1 |

The target of 30 s at the slowest corner is missed by 1.1 s. The settings of commit a2f3271 (chgtol = 1e-12, no trtol) cost 29.1 s at ff_cold, but their stress figures did not converge (section 2), and no cheaper setting that converged on every figure was found. The history of the cost is the following.

- A `.meas` line in a deck that also has a `.control` section makes batch ngspice run the transient a second time after the control section ends, so every CPU figure before commit 7edc3ad (88 to 106 s in askdemod v0, 91.1 s and 56.3 s at the opening of the bench repair) counted two transients. The measurements now run as `meas` commands in the control section, after `run`.
- ngspice runs OSDI devices on two OpenMP threads unless `num_threads` is set. signoff sets it to 1, and the deck now sets it itself for runs outside signoff.
- With ngspice's default charge tolerance (1e-14 C) a single run at ff_cold took 44.4 s, with 23,275 of 92,053 time points rejected. At chgtol = 1e-12 no point is rejected and the run took 29.1 s, but the trapezoidal rule then rings on OUT's edges by up to 75 mV, which the stress figures read. chgtol = 5e-13 with trtol = 1 resolves those edges at 55,795 points, 3,628 of them rejected, for 31.1 s.

## 2 Convergence

The settings of each bench were converged against the fine reference of 1 ns maximum step and reltol 1e-4, at the kit's charge tolerance and with the same damping (xmu = 0.3). The pass rule is that of tams.converge: counts equal, idd_ua and latency_ns within 2 % of the reference, iin_peak_ua within 5 %, vol_pct and voh_pct within 0.2 % of VDD, width_error_pct within 0.5 % of a bit, and forward_bias_v and device_voltage_v within 10 mV.

### 2.1 prbs240k

The chosen settings (5 ns maximum step, xmu = 0.3, chgtol = 5e-13, trtol = 1, LINK_240K in tams.bench) were run at every corner with `python3 -m tams.converge prbs240k --runs build/signoff/askdemod.sim.prbs240k/spec/prbs240k --corners ff_cold,typ,ss_hot,sf_cold,fs_hot --jobs 5 --out build/converge_stress`, on the decks and extracted netlists that `signoff sim` wrote from the same layout (tams.converge renders each deck's run section at the settings under test), which gave the following table. Other runs shared the machine, so the CPU times are higher than those of section 1.

| Corner | Settings | CPU s | Points | Rejected | bit_errors | first_valid_bit | idd_ua | latency_ns | iin_peak_ua | vol_pct | width_error_pct | forward_bias_v | device_voltage_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | bench | 31.7 | 55,795 | 3,628 | 0 | 2 | 6.251 | 183.2 | 59.53 | 0.0040 | 0.855 | 0.0560 | 3.341 |
| ff_cold | reference | 174.5 | 304,775 | 44,933 | 0 | 2 | 6.279 | 182.5 | 58.32 | 0.0048 | 0.821 | 0.0586 | 3.348 |
| typ | bench | 29.1 | 54,819 | 822 | 0 | 2 | 4.418 | 237.3 | 56.44 | 0.0170 | 0.515 | 0.0452 | 3.334 |
| typ | reference | 160.8 | 293,840 | 43,759 | 0 | 2 | 4.438 | 237.5 | 55.55 | 0.0174 | 0.646 | 0.0468 | 3.341 |
| ss_hot | bench | 28.5 | 54,220 | 161 | 0 | 1 | 2.579 | 374.8 | 53.24 | 0.0050 | 3.673 | 0.0342 | 3.029 |
| ss_hot | reference | 136.8 | 279,201 | 23,819 | 0 | 1 | 2.589 | 375.1 | 52.78 | 0.0059 | 3.687 | 0.0345 | 3.034 |
| sf_cold | bench | 32.6 | 55,521 | 3,835 | 0 | 2 | 4.354 | 213.4 | 57.13 | 0.0114 | 1.057 | 0.0627 | 3.063 |
| sf_cold | reference | 162.1 | 304,799 | 44,477 | 0 | 2 | 4.355 | 210.0 | 56.11 | 0.0163 | 1.111 | 0.0707 | 3.070 |
| fs_hot | bench | 28.3 | 54,338 | 201 | 0 | 1 | 3.676 | 339.3 | 55.44 | 0.0074 | 3.974 | 0.0356 | 3.331 |
| fs_hot | reference | 140.5 | 278,557 | 19,473 | 0 | 1 | 3.680 | 336.8 | 54.75 | 0.0047 | 4.165 | 0.0389 | 3.338 |

Every corner converged. The largest differences are 1.6 % in latency_ns (sf_cold), 2.1 % in iin_peak_ua (ff_cold), 0.19 % of a bit in width_error_pct (fs_hot), 8.0 mV in forward_bias_v (sf_cold) and 7.1 mV in device_voltage_v (ff_cold). voh_pct is 99.999 % or more in every run.

The earlier settings (chgtol = 1e-12 without trtol) converged on every link figure (the table of commit a333559) but not on the stress figures: device_voltage_v was 45 mV to 65 mV above the reference at ff_cold, typ, ss_hot and fs_hot, and forward_bias_v up to 42 mV above it. The trials below were run with `python3 -m tams.converge prbs240k ... --trial SETTINGS`. The first block was run at commits 7edc3ad and a2f3271 on link figures only, the second in this work on every figure. Up to fifteen runs shared the machine, so CPU times compare only within a block. Each failure is given against the reference.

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
| 5 ns, xmu 0.3, chgtol 1e-12 | 29.1 | device_voltage_v 45 mV to 65 mV apart at ff_cold, typ, ss_hot and fs_hot, 13 mV at sf_cold |
| 5 ns, xmu 0.1, chgtol 1e-12 | 31.6 | device_voltage_v 11 mV to 12 mV apart; width_error_pct 0.74 % of a bit apart at ff_cold; latency_ns 3.9 % apart at fs_hot |
| 5 ns, xmu 0.2, chgtol 1e-12, trtol 1 | 29.6 | device_voltage_v 12.6 mV apart at ff_cold; latency_ns 2.4 % apart at fs_hot |
| 5 ns, xmu 0.3, chgtol 1e-12, trtol 1 | 30.9 | device_voltage_v 11.9 mV apart at ff_cold |
| 5 ns, xmu 0.3, chgtol 1e-12, trtol 0.5 | 32.1 | device_voltage_v 11.7 mV apart at ff_cold |
| 2.5 ns, xmu 0.3, chgtol 1e-12 | 55.2 | device_voltage_v 64 mV apart at ff_cold, 46 mV at typ |
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 31.6 | converged at all five corners (the table above) |

The trials of the second block ran at ff_cold, typ and fs_hot, and the chosen one also at ss_hot and sf_cold.

### 2.2 idle_space

idle_space (7 marks, 60 spaces, 8 data bits) runs only in pytest, on the xschem netlist at ff, 3.3 V and 125 °C, where bias leaks away during the long space. Its deck was run at that crossing at three settings, one ngspice run each, which gave the following figures.

| Settings | bit_errors | first_valid_bit | idd_ua | latency_ns | iin_peak_ua |
|---|---|---|---|---|---|
| reference (1 ns, reltol 1e-4) | 4 | 69 | 3.760 | 267.5 | 56.46 |
| 5 ns, xmu 0.3, chgtol 1e-12 | 4 | 69 | 3.733 | 271.9 | 57.25 |
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 (LINK_240K) | 0 | 1 | 3.601 | 265.3 | 57.27 |

At LINK_240K the run missed the false mark that the reference shows, and its supply current was 4.2 % low, so idle_space keeps the earlier settings (IDLE_240K in tams.bench), which agree with the reference on the counts and within 1.6 % on the currents and the latency. Its width error (366 % against 398 % of a bit) compares two broken pulses and was not held to the rule. The false mark itself is case 2 of the Design review of askdemod.

### 2.3 start_space and start_mark3

The 16-bit start-up benches judge their latency on the few edges from bit 4, and at LINK_240K it was 2.0 % (start_space, ff_cold) to 4.1 % (start_mark3, fs_hot) away from the reference. With the kit's charge tolerance and truncation factor (5 ns, xmu = 0.3, START_240K in tams.bench) both converged at every corner, with `python3 -m tams.converge start_space --runs build/signoff/askdemod.sim.start_space/spec/start_space --corners ff_cold,typ,ss_hot,sf_cold,fs_hot --out build/converge_stress --trial step=5e-9,xmu=0.3` and the same for start_mark3. A 2.5 ns step with the settings of LINK_240K also converged, at about 13 % more CPU. ngspice's own damping (xmu = 0.5) failed at every corner, with iin_peak_ua up to five times the reference. Every bit_errors and first_valid_bit figure equalled the reference's: start_space printed 3 errors and first valid bit 8 at every corner, start_mark3 no error and first valid bit 1 or 2.

## 3 Whole run on two cores

The run below was made at commit a2f3271; reports/ci_budget.md holds the latest.

`bash .ci/run` was run on a fresh clone of commit a2f3271, with an empty HOME and restricted to two cores with `taskset -c 0,1`. It took 13 min 27 s of wall time (807 s, with 1,470 s of user CPU), passed 133 tests with the one expected xfail, and ended with SIGNOFF OPEN and exit 0. Its sign-off ran 47 prbs240k runs (five corners, ss_hot and sf_cold again at 3.3 V, and 40 mismatch samples at typ) in 711 s. Everything else, the installation of the virtual environment, netlists, layout, pytest (54 s), the KLayout LVS and signoff's drc, lvs and pex, took the remaining 96 s. The target of 35 minutes is met.

## 4 Budget projection

This projection was made at commit a2f3271, before the stress figures were converged; reports/ci_budget.md holds the current one.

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
