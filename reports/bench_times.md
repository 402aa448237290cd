# Bench times

## 1 Cost of one prbs240k run

One prbs240k run on the extracted netlist of the inner-rail driver (parasitics "rc", 30 transistors) at the bench's 2.5 ns step costs 66.7 s to 70.6 s of CPU on this host. The figures below were measured on the decks that `signoff run signoff/askdemod.toml` wrote from the tree of commit 71da82f, run again with `/usr/bin/time taskset -c N ngspice -b run.sp` two at a time on two cores of an otherwise quiet 8-core machine, with signoff's own .spiceinit. Each run includes the device listing, the save list written by tams.stress and the raw file of the stress nodes, and every deck runs to 65.5 bits (section 2.1).

| Run | CPU time, s |
|---|---|
| typ | 70.6 |
| fs_hot | 70.3 |
| ff_cold | 69.1 |
| sf_cold | 68.1 |
| ss_hot | 66.7 |

The same deck of ff_cold at the earlier 5 ns step took 42.7 s on the same cores, so the 2.5 ns step costs 1.62 times as much. This host is of the slower kind that reports/ci_budget.md, section 5, describes, on which the 5 ns deck of commit 5ca221f took 60.2 s; the figures of commit e2151cc below were taken on the faster kind.

The cost at commit e2151cc, with the earlier driver and the 5 ns step, was 26.8 s to 31.1 s, with ff_cold the slowest corner, against a target of 30 s. The settings of commit a2f3271 (chgtol = 1e-12, no trtol) cost 29.1 s at ff_cold, but their stress figures did not converge (section 2), and no cheaper setting that converged on every figure was found. The history of the cost is the following.

- A `.meas` line in a deck that also has a `.control` section makes batch ngspice run the transient a second time after the control section ends, so every CPU figure before commit 7edc3ad (88 to 106 s in askdemod v0, 91.1 s and 56.3 s at the opening of the bench repair) counted two transients. The measurements now run as `meas` commands in the control section, after `run`.
- ngspice runs OSDI devices on two OpenMP threads unless `num_threads` is set. signoff sets it to 1, and the deck now sets it itself for runs outside signoff.
- With ngspice's default charge tolerance (1e-14 C) a single run at ff_cold took 44.4 s, with 23,275 of 92,053 time points rejected. At chgtol = 1e-12 no point is rejected and the run took 29.1 s, but the trapezoidal rule then rings on OUT's edges by up to 75 mV, which the stress figures read. chgtol = 5e-13 with trtol = 1 resolves those edges at 55,795 points, 3,628 of them rejected, for 31.1 s.
- With the inner-rail driver the 5 ns step no longer converged on device_voltage_v, and the step collapsed in three of the 40 mismatch samples (section 2.1). The step was halved to 2.5 ns, at 109,400 points with at most 57 rejected.

## 2 Convergence

The settings of each bench were converged against the fine reference of 1 ns maximum step and reltol 1e-4, at the kit's charge tolerance and with the same damping (xmu = 0.3). The pass rule is that of tams.converge: counts equal, idd_ua and latency_ns within 2 % of the reference, iin_peak_ua within 5 %, vol_pct and voh_pct within 0.2 % of VDD, width_error_pct within 0.5 % of a bit, and forward_bias_v and device_voltage_v within 5 mV. The bound of the stress figures was 10 mV when the tables of sections 2.1 to 2.3 were made; under 5 mV the committed prbs240k settings miss at four of seven corners (section 5.4).

### 2.1 prbs240k

The chosen settings (2.5 ns maximum step, xmu = 0.3, chgtol = 5e-13, trtol = 1, LINK_240K in tams.bench) were run at every corner with `python3 -m tams.converge prbs240k --runs RUNS --corners ff_cold,typ,ss_hot,sf_cold,fs_hot --jobs 5 --out build/converge_new`, where RUNS holds the run folders that `signoff run signoff/askdemod.toml` wrote from the tree of commit 71da82f (tams.converge renders each deck's run section at the settings under test). The reference runs were made in the same folder by the first call of the trials below, on the same extracted netlist, and reused. Other runs shared the machine, so the CPU times are higher than those of section 1.

| Corner | Settings | CPU s | Points | Rejected | bit_errors | first_valid_bit | idd_ua | latency_ns | iin_peak_ua | vol_pct | width_error_pct | forward_bias_v | device_voltage_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | bench | 67.1 | 109,408 | 57 | 0 | 2 | 12.72 | 165.5 | 58.43 | 0.0223 | 0.576 | 0.0590 | 3.174 |
| ff_cold | reference | 230.2 | 309,341 | 43,501 | 0 | 2 | 12.74 | 166.5 | 58.23 | 0.0224 | 0.610 | 0.0601 | 3.175 |
| typ | bench | 65.8 | 109,384 | 50 | 0 | 2 | 9.048 | 229.3 | 55.65 | 0.0100 | 0.819 | 0.0472 | 3.161 |
| typ | reference | 220.0 | 298,144 | 40,748 | 0 | 2 | 9.061 | 229.6 | 55.48 | 0.0112 | 0.856 | 0.0478 | 3.164 |
| ss_hot | bench | 64.0 | 109,347 | 14 | 0 | 2 | 5.144 | 367.0 | 52.88 | 0.0066 | 3.703 | 0.0355 | 2.969 |
| ss_hot | reference | 194.3 | 283,923 | 22,822 | 0 | 2 | 5.151 | 366.3 | 52.73 | 0.0069 | 3.726 | 0.0355 | 2.970 |
| sf_cold | bench | 66.9 | 109,390 | 57 | 0 | 2 | 9.490 | 202.9 | 56.17 | 0.0228 | 1.245 | 0.0462 | 3.024 |
| sf_cold | reference | 225.8 | 310,268 | 45,225 | 0 | 2 | 9.501 | 203.0 | 56.02 | 0.0228 | 1.218 | 0.0472 | 3.029 |
| fs_hot | bench | 64.2 | 109,359 | 34 | 0 | 2 | 6.929 | 327.6 | 54.84 | 0.0092 | 4.305 | 0.0398 | 3.172 |
| fs_hot | reference | 189.9 | 283,330 | 22,742 | 0 | 2 | 6.939 | 326.4 | 54.69 | 0.0096 | 4.292 | 0.0406 | 3.181 |

Every corner converged under the bound of that time. The largest differences are 0.58 % in latency_ns (ff_cold), 0.34 % in iin_peak_ua (ff_cold), 0.036 % of a bit in width_error_pct (typ), 1.1 mV in forward_bias_v (ff_cold) and 8.5 mV in device_voltage_v (fs_hot). voh_pct is 99.996 % or more in every run. All 40 mismatch samples of `signoff run signoff/askdemod.toml` and of `signoff sim signoff/askdemod.toml prbs240k --seed 20270101` ran to the end at these settings.

The settings of the earlier driver (5 ns, xmu = 0.3, chgtol = 5e-13, trtol = 1) did not converge on the inner-rail driver, and three of the 40 samples of a whole signoff run (typ samples 2, 16 and 31) stopped with a time step too small at the shaper node while the Schmitt inverter switched. The trials below were run with `python3 -m tams.converge prbs240k ... --trial SETTINGS` on the same run folders, at all five corners, up to eight runs sharing the machine. The three stopped samples were run again alone at some of the settings, from their own decks.

| Trial | CPU s at ff_cold | Verdict | Samples 2, 16 and 31 |
|---|---|---|---|
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 (earlier LINK_240K) | 44.2 | device_voltage_v 12.4 mV apart at sf_cold, 12.0 mV at fs_hot | stopped |
| 5 ns, xmu 0.3, chgtol 5e-13 | 47.3 | latency_ns 3.4 % apart at ff_cold; device_voltage_v 112 mV apart at sf_cold | ran to the end |
| 5 ns, xmu 0.3, chgtol 1e-13 | 45.8 | latency_ns 4.1 % apart at ff_cold; device_voltage_v 17 mV apart at sf_cold | not run |
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1, reltol 1e-4 | not finished | stopped after the 2.5 ns trial had converged | samples 2 and 16 ran to the end, at 1.6 and 2.0 times the CPU of 2.5 ns |
| 4 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 46.1 | device_voltage_v 11.5 mV apart at sf_cold | not run |
| 3.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 50.1 | device_voltage_v 14.1 mV apart at fs_hot | not run |
| 3 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 66.2 | device_voltage_v 11.6 mV apart at fs_hot | ran to the end |
| 2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 80.3 | converged at all five corners | ran to the end |

Sample 2 also ran to the end at 5 ns with method = gear, with xmu = 0.5 or with trtol = 7 in place of the earlier settings; itl4 = 40 did not help. Those settings were not held to the pass rule.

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
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 (LINK_240K before the inner-rail driver) | 0 | 1 | 3.601 | 265.3 | 57.27 |

At those settings the run missed the false mark that the reference shows, and its supply current was 4.2 % low, so idle_space keeps the earlier settings (IDLE_240K in tams.bench), which agree with the reference on the counts and within 1.6 % on the currents and the latency. Its width error (366 % against 398 % of a bit) compares two broken pulses and was not held to the rule. The false mark itself is case 2 of the Design review of askdemod.

### 2.3 start_space and start_mark3

The 16-bit start-up benches judge their latency on the few edges from bit 4, and at the 5 ns settings of LINK_240K before the inner-rail driver it was 2.0 % (start_space, ff_cold) to 4.1 % (start_mark3, fs_hot) away from the reference. With the kit's charge tolerance and truncation factor (5 ns, xmu = 0.3, START_240K in tams.bench) both converged at every corner, with `python3 -m tams.converge start_space --runs build/signoff/askdemod.sim.start_space/spec/start_space --corners ff_cold,typ,ss_hot,sf_cold,fs_hot --out build/converge_stress --trial step=5e-9,xmu=0.3` and the same for start_mark3. A 2.5 ns step with the other settings of LINK_240K (the present LINK_240K) also converged, at about 13 % more CPU. ngspice's own damping (xmu = 0.5) failed at every corner, with iin_peak_ua up to five times the reference. Every bit_errors and first_valid_bit figure equalled the reference's: start_space printed 3 errors and first valid bit 8 at every corner, start_mark3 no error and first valid bit 1 or 2.

### 2.4 shaper_thresholds

The bench sweeps the extracted shaper alone for 2.05 us, so its cost is small against a unit. Its settings (0.5 ns maximum step, xmu = 0.3) already have half the step of the link benches' reference, so its reference is a 0.1 ns step with reltol = 1e-4. The pass rule holds vh_mv, vl_mv and dv_mv within 1 mV of the reference, a fiftieth of the window's width. The run below was made with `python3 -m tams.size.sweep --converge RUNS --jobs 5`, where RUNS holds the run folders that `signoff sim signoff/askdemod.toml shaper_thresholds --samples 0` wrote from the tree of commit ec7c281, with signoff's header and extracted netlist of each corner. Five runs shared the machine.

| Corner | Settings | CPU s | vh_mv | vl_mv | dv_mv |
|---|---|---|---|---|---|
| typ | bench | 0.73 | 1736.10 | 1644.84 | 91.26 |
| typ | reference | 1.88 | 1736.10 | 1644.85 | 91.25 |
| ss_hot | bench | 0.56 | 1698.80 | 1625.69 | 73.11 |
| ss_hot | reference | 2.33 | 1698.80 | 1625.69 | 73.11 |
| ff_cold | bench | 0.70 | 1747.30 | 1626.46 | 120.83 |
| ff_cold | reference | 1.88 | 1747.30 | 1626.59 | 120.71 |
| sf_cold | bench | 0.53 | 1734.40 | 1651.32 | 83.08 |
| sf_cold | reference | 2.30 | 1734.40 | 1651.33 | 83.07 |
| fs_hot | bench | 0.52 | 1722.70 | 1611.72 | 110.98 |
| fs_hot | reference | 1.91 | 1722.70 | 1611.72 | 110.98 |

Every corner converged. The largest difference is 0.13 mV in vl_mv and dv_mv at ff_cold. vh_mv is the recorded mark level itself and equals it in every run.

### 2.5 Stretch benches

prbs1m and prbs1m2 (prbs64 at 1 Mb/s and 1.2 Mb/s on 13.56 MHz) run at the settings of prbs240k (LINK_1M in tams.bench) against the 1 ns reference. carrier40m (prbs64 at 240 kb/s on 40.68 MHz) has a third of the carrier period, so its reference step is 0.333 ns (`bench.reference`), which keeps about 74 points a carrier cycle. The run folders were written by `signoff sim signoff/askdemod.toml BENCH --samples 0 --out build/s17/BENCH -j 3` with the decks of commit d085314 (carrier40m first at a 0.8 ns step, then at 1.2 ns), and each family was held to the pass rule with `python3 -m tams.converge BENCH --runs build/s17/BENCH/spec/BENCH --corners typ,ss_hot,ff_cold --out build/conv17` (`--trial` for the carrier40m steps). Up to nine runs shared six cores, so the CPU times compare only within a table.

| Corner | Settings | CPU s | Points | bit_errors | idd_ua | latency_ns | iin_peak_ua | width_error_pct | forward_bias_v | device_voltage_v |
|---|---|---|---|---|---|---|---|---|---|---|
| prbs1m typ | 2.5 ns | 25.3 | 26,413 | 0 | 9.177 | 228.5 | 55.65 | 5.558 | 0.0480 | 3.161 |
| prbs1m typ | reference | 73.3 | 71,803 | 0 | 9.188 | 228.8 | 55.48 | 5.769 | 0.0489 | 3.163 |
| prbs1m ss_hot | 2.5 ns | 22.9 | 26,373 | 0 | 5.263 | 365.0 | 52.88 | 16.72 | 0.0358 | 2.971 |
| prbs1m ss_hot | reference | 64.4 | 68,359 | 0 | 5.269 | 364.2 | 52.73 | 17.06 | 0.0363 | 2.970 |
| prbs1m ff_cold | 2.5 ns | 26.8 | 26,440 | 0 | 12.83 | 170.4 | 58.43 | 3.450 | 0.0590 | 3.174 |
| prbs1m ff_cold | reference | 72.8 | 74,545 | 0 | 12.86 | 168.3 | 58.23 | 3.437 | 0.0603 | 3.176 |
| prbs1m2 typ | 2.5 ns | 20.0 | 22,040 | 0 | 9.210 | 228.7 | 55.65 | 6.045 | 0.0480 | 3.161 |
| prbs1m2 typ | reference | 62.5 | 59,909 | 0 | 9.221 | 229.0 | 55.48 | 6.510 | 0.0489 | 3.164 |
| prbs1m2 ss_hot | 2.5 ns | 18.8 | 22,007 | 0 | 5.293 | 364.0 | 52.88 | 20.33 | 0.0355 | 2.969 |
| prbs1m2 ss_hot | reference | 56.5 | 56,999 | 0 | 5.300 | 363.6 | 52.73 | 20.50 | 0.0357 | 2.970 |
| prbs1m2 ff_cold | 2.5 ns | 22.1 | 22,069 | 0 | 12.86 | 170.9 | 58.43 | 4.016 | 0.0590 | 3.175 |
| prbs1m2 ff_cold | reference | 62.4 | 62,187 | 0 | 12.89 | 171.5 | 58.23 | 3.911 | 0.0602 | 3.176 |
| carrier40m typ | 1.2 ns | 202.4 | 227,597 | 0 | 9.024 | 227.1 | 167.3 | 0.589 | 0.0465 | 3.181 |
| carrier40m typ | 1.6 ns | 165.3 | 171,650 | 0 | 9.022 | 227.2 | 169.9 | 0.602 | 0.0462 | 3.175 |
| carrier40m typ | reference | 947.1 | 896,372 | 0 | 9.032 | 226.9 | 165.2 | 0.650 | 0.0469 | 3.184 |
| carrier40m ss_hot | 1.2 ns | 205.9 | 227,596 | 0 | 5.125 | 364.7 | 159.1 | 3.554 | 0.0331 | 2.958 |
| carrier40m ss_hot | 1.6 ns | 169.9 | 170,956 | 0 | 5.124 | 364.3 | 159.4 | 3.545 | 0.0330 | 2.960 |
| carrier40m ss_hot | reference | 880.1 | 856,494 | 0 | 5.130 | 363.7 | 157.4 | 3.543 | 0.0333 | 2.963 |
| carrier40m ff_cold | 1.2 ns | 204.7 | 227,612 | 0 | 12.64 | 164.2 | 175.2 | 0.238 | 0.0581 | 3.175 |
| carrier40m ff_cold | 1.6 ns | 168.7 | 173,083 | 0 | 12.64 | 164.9 | 178.6 | 0.255 | 0.0577 | 3.174 |
| carrier40m ff_cold | reference | 993.2 | 927,055 | 0 | 12.66 | 164.2 | 173.0 | 0.216 | 0.0589 | 3.177 |

The 2.5 ns settings converged for prbs1m and prbs1m2 at all three corners, and so did carrier40m at 1.2 ns and at 0.8 ns (330 s of CPU a run). At 1.6 ns carrier40m read device_voltage_v 9.6 mV below the reference at typ, against the 5 mV of the rule, so LINK_40M is 1.2 ns with the other settings of prbs240k. The closest figure to its bound is the width error of prbs1m2 at typ, 0.47 % of a bit from the reference against 0.5 %. first_valid_bit and the counts equal the reference in every run, and voh_pct is 99.99 % or more.

The ff_cold deck of each new bench, as signoff wrote it, was run again with `/usr/bin/time taskset -c N ngspice -b run.sp` beside the kit's .spiceinit, one on each of cores 2 to 5 at once with the prbs240k deck of typ (build/t17, decks of commit d085314). The three corners of each bench differed by less than 2 % in the convergence runs above, so only ff_cold was timed alone.

| Deck | Settings | CPU at ff_cold, s | Units (prbs240k typ, 79.3 s) |
|---|---|---|---|
| prbs1m | 2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 20.2 | 0.26 |
| prbs1m2 | 2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 19.8 | 0.25 |
| carrier40m | 1.2 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 211.2 | 2.66 |

The nine stretch runs add about 753 s of CPU, 9.5 units, against the 10 units of the plan's budget, and about 6.3 minutes of wall time on two cores.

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

## 5 The search for a 5 ns step

The prbs240k unit was to come down to about 40 s of CPU, at most 45 s on the slower host class, with a setting that every mismatch sample and every corner finishes, that passes the pass rule of tams.converge at every corner and that holds the stress figures within 5 mV of the reference. No setting tried does all of this. The committed settings (LINK_240K: 2.5 ns, xmu = 0.3, chgtol = 5e-13, trtol = 1) stay, start_space and start_mark3 keep START_240K, and the pass rule now holds forward_bias_v and device_voltage_v to 5 mV (RULE in tams.converge). Under that rule the committed settings miss at four of the seven corners (section 5.4), which is listed as a miss (tests/test_converge.py::test_committed_prbs240k_settings_against_the_reference, a non-strict xfail).

### 5.1 Runs

All runs of this section were made on the tree of commit 57907c5 on one 8-core AMD EPYC machine, on which the prbs240k deck of ff_cold took 104.4 s of CPU alone (section 5.5), 1.51 times the 69.1 s of section 1 and 1.46 times the 71.5 s of the slower host class, so the figures compare only among themselves.

- `signoff sim signoff/askdemod.toml prbs240k --samples 40 --out RUNS -j 8` wrote the decks and extracted netlists of the five corners, ss_hot and sf_cold at 3.3 V and the 40 samples. All 47 runs ran to the end, and every prbs240k row was met, as in CI.
- `python3 -m tams.converge prbs240k --runs RUNS/spec/prbs240k --corners ff_cold,fs_hot,ss_hot_vdd_3.3,sf_cold,typ,ss_hot,sf_cold_vdd_3.3 --out OUT --jobs J [--trial SETTINGS]` ran each setting at the seven corners against the reference (1 ns, xmu = 0.3, reltol = 1e-4), which the first call ran and the others reused. Up to eight runs shared the machine, so the CPU times of the tables in sections 5.3 and 5.4 are higher than a run alone.
- The stopped samples were run alone from their own decks, with the run section of the earlier settings rendered by tams.converge.

### 5.2 Why runs stop at 5 ns

At the earlier settings (5 ns, xmu = 0.3, chgtol = 5e-13, trtol = 1) typ samples 2, 16 and 31 stop again, each with ngspice's message "Timestep too small; timestep = 6.25e-21: trouble with node xdut.shaper__label5xt1". Two nominal corners stop the same way at other 5 ns settings. The stops are given in the following table; the edge is the start of the bit in which the run stopped.

| Run | Settings | Stop, us | Bit | After the edge, ns | Edge |
|---|---|---|---|---|---|
| typ sample 2 | 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 87.7218 | 21 | 221.8 | mark to space |
| typ sample 16 | same | 254.386 | 61 | 219.3 | mark to space |
| typ sample 31 | same | 208.547 | 50 | 213.7 | mark to space |
| sf_cold | 5 ns, xmu 0.5, chgtol 5e-13, trtol 1 | 254.361 | 61 | 194.3 | mark to space |
| sf_cold at 3.3 V | 5 ns, xmu 0.3, chgtol 5e-13, trtol 10, reltol 1e-4 | 216.847 | 52 | 180.3 | mark to space |

- The node is the piece of shaper that the extraction puts at a terminal of M5 (extracted X0, sg13_hv_pmos 0.6/0.5; in the schematic `XM5 bias bias shaper env`, diode-connected on bias, source on shaper, well on env). It joins the rest of shaper through the wire resistor Rw10 of 17.0 ohm and has no capacitor of its own in the extracted netlist, so only the charges of M5 sit on it.
- The instant is 180 ns to 222 ns after a mark-to-space edge in every stop, shortly before OUT falls, whose latency is 188 ns to 246 ns at these corners and samples (section 5.4 and signoff's latency figures of the 40 samples), so the Schmitt inverter is switching. The waveforms of the stopped runs were not read in this work.
- The Newton iterations: the deck of typ sample 2 run to 87.70 us took 64,592 iterations for 17,825 accepted and 209 rejected time points, 3.6 a point. The full run took 66,024 iterations for 17,829 accepted and 223 rejected points, so the last 21.8 ns before the stop took 1,432 iterations for 4 accepted and 14 rejected points, while the step fell from the 5 ns scale to ngspice's floor of 6.25e-21 s.
- No run stopped at the committed 2.5 ns step: the 47 runs of RUNS and the seven runs of section 5.4. Since two nominal corners also stop at 5 ns, the stop belongs to a 5 ns step at this switching of shaper, not to the mismatch of the samples. Which of the two limits, the Newton iterations or the truncation error, cut the last steps is not in ngspice's output, and was not probed further.

### 5.3 Why device_voltage_v depends on the step

tams.stress was run again on the raw files of the runs of section 5.4 at fs_hot and at ss_hot at 3.3 V, with `python3 -m tams.stress --listing FOLDER/stress_devices.txt --data FOLDER/stress.raw --after 1e-6`. At both corners, in the reference, at the committed settings and at the earlier 5 ns settings, the largest device voltage is |VGD| of the rectifier's NMOS at extracted X5 (gate on rect, drain on VDD), at the deepest trough of rect, 89.8 ns to 91.6 ns after a space-to-mark edge, inside the 100 ns ramp of the carrier's amplitude: after the edges of bits 47 (reference, fs_hot), 37 (reference, ss_hot at 3.3 V), 41 (2.5 ns at both corners) and 19 (5 ns at fs_hot). The peak of |VGD| is narrow: in the reference at ss_hot at 3.3 V it reads 3.1780 V, 3.1926 V and 3.1913 V at three time points 1 ns apart. Every bit edge is a breakpoint of the amplitude source, so ngspice starts its step sequence again at each edge, and the time points fall at the same offset from every space-to-mark edge. At ss_hot at 3.3 V the point nearest the peak lies 89.82 ns after each of the eleven such edges from bit 13 to bit 53 in the reference, 91.25 ns after each in the committed run, whose |VGD| there is 3.1845 V every time, and 92.09 ns to 92.29 ns after each at the earlier 5 ns settings, at 3.1691 V to 3.1727 V. The error therefore does not average out over the 64 bits: the 2.5 ns step reads the peak 8.1 mV to 8.5 mV short at those two corners, the earlier 5 ns settings 12.0 mV and 20.0 mV short.

At ff_cold the largest device voltage of the reference is |VGB| of the PMOS at extracted X14 at 187.68 us, 175.5 ns after a mark-to-space edge. With ngspice's own damping (xmu = 0.5) at 5 ns the run prints instead |VDS| of the NMOS at extracted X25, 3.508 V at 108.49 us, 161.5 ns after a mark-to-space edge, 0.333 V above the reference, while bit_errors, first_valid_bit, idd_ua and width_error_pct agree with it and latency_ns is 1.8 % short. That run is the case of the pass rule taken from a real run (tests/cases/converge/xmu05_ff_cold.json, tests/test_converge.py::test_device_voltage_invented_by_the_step_is_caught): the rule flags device_voltage_v and iin_peak_ua and nothing else, in both orders.

### 5.4 Settings tried

Each setting was run at the seven corners. The verdicts below are those of the pass rule with the stress figures within 5 mV; the CPU time is that of ff_cold, with up to eight runs sharing the machine.

| Settings | CPU s at ff_cold | Points at ff_cold | Verdict |
|---|---|---|---|
| reference: 1 ns, xmu 0.3, reltol 1e-4 | 327.0 | 309,341 | - |
| committed: 2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 109.6 | 109,408 | device_voltage_v 8.5 mV apart at fs_hot, 8.1 mV at ss_hot at 3.3 V, 5.2 mV at sf_cold; width_error_pct 0.72 % of a bit apart at sf_cold at 3.3 V |
| earlier: 5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | 66.3 | 56,590 | device_voltage_v 12.0 mV apart at fs_hot, 20.0 mV at ss_hot at 3.3 V, 12.4 mV at sf_cold, 6.5 mV at ss_hot; typ samples 2, 16 and 31 stop |
| 5 ns, xmu 0.5, chgtol 5e-13, trtol 1 | 67.7 | 56,073 | device_voltage_v 333 mV apart at ff_cold; iin_peak_ua 26 % to 55 % apart at six corners; latency_ns 2.3 % apart at typ; sf_cold stops |
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 10, reltol 1e-4 | 73.5 | 56,595 | device_voltage_v 13.0 mV apart at fs_hot, 19.9 mV at ss_hot at 3.3 V, 13.3 mV at sf_cold, 6.6 mV at ss_hot; sf_cold at 3.3 V stops |
| 5 ns, xmu 0.3, chgtol 5e-13, trtol 1, with a breakpoint every 1 ns over the first 120 ns after each space-to-mark edge | 65.3 | 63,207 | device_voltage_v 13.3 mV apart and width_error_pct 0.62 % of a bit apart at sf_cold; device_voltage_v 6.5 mV apart at ss_hot |

The breakpoints of the last row were written as a trial option of tams.bench and tams.converge for this search (a voltage source with a corner every 1 ns, driving only its own node) and were not kept. They bring device_voltage_v within 3.4 mV of the reference at fs_hot and at ss_hot at 3.3 V, but not the largest device voltage of sf_cold and ss_hot, which is |VGB| of a PMOS elsewhere in the cell (extracted X17 in both references, X26 in both trial runs), and they add 12 % of time points. They were not run on the samples.

The figures of the committed settings and of the reference are the following.

| Corner | Settings | Points | bit_errors | first_valid_bit | idd_ua | latency_ns | iin_peak_ua | width_error_pct | forward_bias_v | device_voltage_v |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | committed | 109,408 | 0 | 2 | 12.72 | 165.5 | 58.43 | 0.576 | 0.0590 | 3.1742 |
| ff_cold | reference | 309,341 | 0 | 2 | 12.74 | 166.5 | 58.23 | 0.610 | 0.0601 | 3.1751 |
| fs_hot | committed | 109,359 | 0 | 2 | 6.929 | 327.6 | 54.84 | 4.305 | 0.0398 | 3.1721 |
| fs_hot | reference | 283,330 | 0 | 2 | 6.939 | 326.4 | 54.69 | 4.292 | 0.0406 | 3.1806 |
| ss_hot at 3.3 V | committed | 109,349 | 0 | 2 | 6.360 | 329.3 | 52.99 | 3.119 | 0.0386 | 3.1845 |
| ss_hot at 3.3 V | reference | 283,306 | 0 | 2 | 6.368 | 328.6 | 52.84 | 3.134 | 0.0392 | 3.1926 |
| sf_cold | committed | 109,390 | 0 | 2 | 9.490 | 202.9 | 56.17 | 1.245 | 0.0462 | 3.0242 |
| sf_cold | reference | 310,268 | 0 | 2 | 9.501 | 203.0 | 56.02 | 1.218 | 0.0472 | 3.0293 |
| typ | committed | 109,384 | 0 | 2 | 9.048 | 229.3 | 55.65 | 0.819 | 0.0472 | 3.1614 |
| typ | reference | 298,144 | 0 | 2 | 9.061 | 229.6 | 55.48 | 0.856 | 0.0478 | 3.1636 |
| ss_hot | committed | 109,347 | 0 | 2 | 5.144 | 367.0 | 52.88 | 3.703 | 0.0355 | 2.9692 |
| ss_hot | reference | 283,923 | 0 | 2 | 5.151 | 366.3 | 52.73 | 3.726 | 0.0355 | 2.9700 |
| sf_cold at 3.3 V | committed | 109,399 | 0 | 2 | 11.82 | 188.4 | 56.36 | 1.521 | 0.0485 | 3.1599 |
| sf_cold at 3.3 V | reference | 309,283 | 0 | 2 | 11.84 | 188.5 | 56.19 | 0.804 | 0.0497 | 3.1620 |

Every device_voltage_v of the committed settings lies below the reference's, by 0.8 mV to 8.5 mV, and every figure of both tables meets its limit of signoff/askdemod.limits.toml: the largest device voltage, 3.1926 V in the reference at ss_hot at 3.3 V, is 107 mV under the limit of 3.3 V. The width error at sf_cold at 3.3 V, 1.52 % of a bit against 0.80 %, is far inside the limit of 25 %; the earlier 5 ns settings read 0.79 % there. Earlier tables (section 2.1) ran five corners, under the 10 mV bound of that time.

Settings refused in earlier work on this driver, with their reasons, are in section 2.1: 4 ns (device_voltage_v 11.5 mV apart at sf_cold), 3.5 ns (14.1 mV at fs_hot), 3 ns (11.6 mV at fs_hot), and 5 ns with reltol 1e-4 (not run to the end at every corner, and samples 2 and 16 took 1.6 and 2.0 times the CPU of 2.5 ns). A finer step than 2.5 ns, which might meet the 5 mV bound, costs more than the committed settings and was not tried.

The best figure is therefore that of the committed settings: 104.4 s of CPU for the unit on this machine alone (section 5.5), and 71.5 s as measured on the slower host class, against the 45 s asked for. The 5 ns setting closest to the reference, the breakpoints of the last row, costs about 0.6 of it at ff_cold in the table above but misses at sf_cold and ss_hot.

### 5.5 CPU of each deck

Each deck that signoff ran from the tree of commit 57907c5 (`signoff sim signoff/askdemod.toml BENCH --samples 0`, and the 47 runs of RUNS for prbs240k) was run again with `/usr/bin/time taskset -c N ngspice -b DECK` beside the kit's .spiceinit, two at a time on cores 2 and 3 of the otherwise idle machine; the prbs240k deck of ff_cold was also run alone on core 0.

| Deck | Settings | Slowest corner | CPU, s | Other corners, s |
|---|---|---|---|---|
| prbs240k | 2.5 ns, xmu 0.3, chgtol 5e-13, trtol 1 | typ | 110.6 | 97.0 to 110.3 (ff_cold 110.3; alone 104.4) |
| start_space | 5 ns, xmu 0.3 | sf_cold | 25.1 | 21.0 to 24.6 |
| start_mark3 | 5 ns, xmu 0.3 | ff_cold | 22.5 | 21.5 to 22.4 |
| shaper_thresholds | 0.5 ns, xmu 0.3 | sf_cold | 0.86 | 0.57 to 0.85, one at a time on core 4 |

idle_space runs only in pytest and was not timed here.

### 5.6 The 40 samples

All 40 samples at typ ran to the end at the committed settings in `signoff sim signoff/askdemod.toml prbs240k --samples 40` of section 5.1: signoff's rows bit_errors_240k_mc to device_voltage_mc each count 40 values, and none of the 47 run folders holds a run that stopped. The whole CI run of reports/ci_budget.md, section 9, counts them again.
