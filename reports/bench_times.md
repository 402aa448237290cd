# Bench times

## 1 prbs240k on the extracted netlist

The CPU time of one prbs240k run was measured on the extracted netlist (parasitics "rc", 226 wire resistors) that `signoff run signoff/askdemod.toml` wrote at commit bf3b557. Each run folder's run.sp and cells.spice were copied and run again with `/usr/bin/time ngspice -b run.sp`, SPICE_USERINIT_DIR pointing at signoff's .spiceinit, two runs at a time on an otherwise idle 8-core machine. The deck has a 5 ns maximum step, `.option xmu=0.3` and `.option klu`.

The measured times are given in the following table.

| Corner | CPU time, s |
|---|---|
| typ | 100.5 |
| ss_hot | 88.4 |
| ff_cold | 105.6 |
| sf_cold | 103.7 |
| fs_hot | 92.2 |

The slowest corner is ff_cold at 105.6 s, more than five times the target of 20 s a run, so the target is not met. A run takes about 70,000 time points, which the 13.56 MHz carrier over 64.5 bits needs at 19 points a period, and each point costs about 1.5 ms with 23 PSP devices and the wire network. On the schematic netlist a run took about 40 s, extrapolated from a 60 us run before the damping and KLU were added. Two changes were kept. KLU took ff_cold from 118.9 s to 90.4 s in one measurement (105.6 s in the measurement above), with the same figures to six digits at a 2.5 ns step, and a 10 ns step was slower (108.7 s) because more steps were rejected. The damping `.option xmu=0.3` costs about 20 % and removes integration ringing on OUT (section 2). Tolerances (reltol, trtol) were left at their defaults. One measurement of a looser truncation error at ff_cold, run three at a time beside another job, gave 115.4 s at trtol = 7 (the default), 84.9 s at trtol = 14 and 82.4 s at trtol = 25, with idd_ua 0.9 % and 0.7 % lower and latency_ns 0.8 % and 2.9 % lower. That is not enough to reach the target, so it was not adopted.

## 2 Convergence of the step

The figures at the chosen step were compared with those at half of it, at ff_cold on the same extracted netlist, with KLU. The ringing seen before the damping was added (OUT 0.25 V beyond the rails, and with the first sizing on the schematic iin_peak_ua of 168 uA at 10 ns, 95 uA at 5 ns and 69 uA at 2.5 ns) no longer appears.

| Figure | 5 ns | 2.5 ns | Difference |
|---|---|---|---|
| bit_errors | 0 | 0 | none |
| first_valid_bit | 4 | 4 | none |
| idd_ua | 6.225 | 6.281 | 0.9 % |
| latency_ns | 183.6 | 181.7 | 1.0 % |
| width_error_pct | 0.858 | 0.817 | 0.04 % of a bit |
| vol_pct | 0.0041 | 0.0054 | 0.001 % of VDD |
| voh_pct | 99.99936 | 99.99937 | 0.00001 % of VDD |
| iin_peak_ua | 59.43 | 58.51 | 1.6 % |

Every figure agrees within 2 %, and the decisions are the same, so the step stays at 5 ns.

## 3 Whole run

`bash .ci/run` on a fresh clone with an empty HOME was timed twice. At commit bf3b557 it took 13 minutes on 8 cores. At commit 2904900, restricted to 2 cores with `taskset -c 0,1`, it took 48 min 16 s of wall time (94 min of CPU) and ended with SIGNOFF OPEN and exit 0. Its pytest step took 2 minutes, and its sign-off ran 50 prbs240k runs (5 corners, the 5 corners again at 3.3 V for supply_current, and 40 mismatch samples at typ), which took most of the rest. That leaves about 12 minutes of the 60 for the start-up and stretch benches still to come, so the cost of a prbs240k run has to come down before they are added.
