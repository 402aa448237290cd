# Shaper thresholds of askdemod

## 1 Design equations from the tables

The shaper of askdemod is that of "Self-Sampled All-MOS ASK Demodulator for Lower ISM Band Applications", section II-B. On a mark the envelope V_H holds shaper at V_SPH, M3 pulls shaper up against M4, M5 charges bias from shaper, and M9 with M10 discharge bias. tams.size.askdemod solves the three nodes (shaper, bias and loop) for zero current error with the currents of the device tables at each device's own VGS, VDS, VBS, W, L, corner and temperature, so no β and no square law enters the solution. V_L of equation (2) is bias plus the threshold of M3, read from the table at M3's own bias with shaper discharged. The effective strength of M3 and of M4 is 2 I / (VGS - VTH)^2 at the device's own bias on the mark. equation4 takes the two strengths in the order (M3, M4) and returns the equation (4) prediction sqrt(k4 / k3) (V_bias - V_TH4) and, for a target hysteresis, the M4-to-M3 ratio (target / overdrive of M4)^2. The square-law ratio sqrt(β4 / β3), with β = KP W / L and KP read at a 10 by 10 um device 0.5 V above threshold, is printed beside the table ratio for comparison only.

The shaper sweep deck (designs/askdemod/benches/shaper_sweep.sp, written by `python3 -m tams.size.sweep --write`) drives env on the shaper alone. It starts from the operating point on a mark, falls at 2 V/us to 0.3 V and rises back. V_L is the envelope at which M3 reaches the threshold that ngspice reports for it, which is the definition of equation (2). Every level is read against the bias of its moment and referred to the bias on the mark, so that the droop of bias over the sweep (printed as droop, a few tens of mV before M3 cuts off) does not enter it. The deck also prints the envelope at which shaper crosses half of V_SPH in each direction.

All figures below were made at commit dde2980 with the device tables of `make luts`.

## 2 Thresholds at the locked corners

The sizer's corners are the [[corner]] entries of signoff/askdemod.limits.toml. The table below gives the solution at a mark envelope of 1.75 V at each of them (`tams size askdemod`), and V_L from the sweep at the same corner (`python3 -m pytest -s tests/test_equation4.py -k every_locked_corner`).

| Corner | V_SPH (V) | bias (V) | V_L, equation (2) (V) | V_L, sweep (V) | dV, equation (4) (mV) | sqrt(k4/k3), tables | sqrt(β4/β3), square law |
|---|---|---|---|---|---|---|---|
| typ | 1.675 | 1.014 | 1.642 | 1.654 | 95.1 | 0.227 | 0.231 |
| ss_hot | 1.672 | 1.054 | 1.648 | 1.662 | 87.6 | 0.170 | 0.230 |
| ff_cold | 1.671 | 1.007 | 1.622 | 1.627 | 115.1 | 0.286 | 0.226 |
| sf_cold | 1.678 | 1.005 | 1.650 | 1.661 | 88.1 | 0.266 | 0.218 |
| fs_hot | 1.666 | 1.056 | 1.620 | 1.630 | 113.5 | 0.194 | 0.237 |

V_L from the tables lies 5 mV to 14 mV below the sweep at every corner. The square law misses the effective ratio by up to 35 % (ss_hot), because M3 sits only about 0.15 V above threshold with 0.1 V from source to drain on the mark, while M4 is saturated.

## 3 Envelope levels and the margin of V_L

designs/askdemod/benches/envelope_levels.sh runs the schematic netlist of askdemod on a constant 2.8 V and 2.5 V carrier at each locked corner and prints the mean env over 26 us to 30 us. The table below gives those levels, V_L at each corner's own mark level (`tams size askdemod --mark M`, and `python3 -m tams.size.sweep --run DIR --corner C --mark M`) and the margin of V_L above the space envelope, which the space must clear for shaper to fall.

| Corner | Mark env (V) | Space env (V) | V_L, equation (2) (V) | V_L, sweep (V) | dV, equation (4) (mV) | dV, sweep (mV) | V_L above space env (mV) |
|---|---|---|---|---|---|---|---|
| typ | 1.758 | 1.556 | 1.647 | 1.659 | 97.0 | 98.8 | 91 |
| ss_hot | 1.718 | 1.519 | 1.625 | 1.639 | 79.8 | 78.8 | 106 |
| ff_cold | 1.769 | 1.571 | 1.636 | 1.641 | 119.6 | 128.2 | 65 |
| sf_cold | 1.758 | 1.552 | 1.656 | 1.666 | 90.0 | 91.6 | 105 |
| fs_hot | 1.742 | 1.547 | 1.614 | 1.625 | 111.7 | 117.4 | 67 |

The envelope step is 198 mV to 206 mV at every corner. The smallest margin, 65 mV at ff_cold, is the one that a sizing for a smaller M4-to-M3 ratio would widen.

## 4 Equation (4) against the sweep

tests/test_equation4.py holds the equation (4) prediction of the sizer against the sweep at typ on a 1.75 V mark, for two size sets whose effective strengths differ nine times. M4 keeps its size (0.3 by 4 um) in the first set, and M3 keeps its size (0.3 by 1 um) in the second. The tolerance is 40 mV, below half of the change that exchanging the two strengths causes in each set.

| Set | M3 (um) | M4 (um) | k3/k4 | dV, equation (4) (mV) | dV, sweep (mV) | Error (mV) | Exchanged (mV) | Half-change (mV) | sqrt(β4/β3) | sqrt(k4/k3) |
|---|---|---|---|---|---|---|---|---|---|---|
| M3 nine times M4 | 0.89 by 0.5 | 0.3 by 4 | 9.1 | 128.8 | 145.9 | -17.1 | 411.9 | 141.6 | 0.346 | 0.332 |
| M4 nine times M3 | 0.3 by 1 | 2.45 by 2.5 | 0.11 | 390.3 | 398.2 | -7.9 | 131.1 | 129.6 | 3.049 | 2.994 |

Equation (4) reads low in both sets, because it leaves out the current of M5 and the change of M3's threshold between the mark (0.1 V from source to drain) and cutoff (shaper discharged). The fault beta_swap (tests/faults/beta_swap.patch) exchanges the two strengths where the sizer calls equation4, and the test then fails with 411.9 mV against 145.9 mV and 131.1 mV against 398.2 mV.

Note that V_L of equation (2) is where M3 cuts off, not where shaper crosses the driver's threshold. With bias held, shaper crosses half of V_SPH within 50 mV of the mark (the switch figures of the sweep), because M4 is saturated and holds its current until shaper is nearly discharged. The hysteresis of equation (4) is therefore the envelope step that drives shaper fully to 0 V, and the decision itself is made close to the mark level that bias was sampled on.

## 5 Carrier ripple on bias

Equation (7) takes the ripple on bias as the capacitive divider C_gs3 / (C_gs3 + C_M11). tests/test_divider.py compares it with an AC simulation from env to bias of the shaper at its operating point on a 2.0 V mark at typ, 27 °C (env 2.000 V, bias 1.203 V, shaper 1.913 V, loop 0.561 V). M11 sits in accumulation there, at a normalised VGS of -1.2 V, so the C(V) table now spans -3.3 V to 3.3 V.

| Prediction | 1 MHz | 13.56 MHz | 40 MHz |
|---|---|---|---|
| AC, v(bias)/v(env) | 0.638 | 0.0953 | 0.0316 |
| Capacitive divider of the tables (3.18 fF against 745.7 fF and 22.8 fF) | | 0.00412 | |
| C_gs3 / (C_gs3 + C_M11) (2.51 fF against 745.7 fF) | | 0.00336 | |
| Equation (5) in full with the table values (tams.size.divider) | 0.613 | 0.0869 | 0.0309 |

The capacitive divider is 23 times below AC at the carrier and the bare form 28 times. On a mark M5 conducts the loop's current, shaper follows env through M3 with a gain of about 1.65, and the conductance of M5 from shaper carries the ripple onto bias (the second term of equation (5)). With shaper held still by a 1 uF capacitor AC still reads 0.0224, because the well of M5 sits on env and its body transconductance (1.3 uS) couples the ripple. Equation (5) solved with every device's table values lies within 9 % of AC at the three frequencies, so M11 must be sized from it and not from equation (7) (Design review of askdemod, case 3).

On a space after a mark, equation (7)'s assumptions hold. The test holds env at 1.55 V and bias at 1.02 V through a 10 H inductor from a source, which is an open circuit at the carrier, so shaper sits at 10 mV and M5 and M9 are off. The table below gives that case at typ, 27 °C.

| Prediction | 1 MHz | 13.56 MHz | 40 MHz |
|---|---|---|---|
| AC, v(bias)/v(env) | 0.00462 | 0.00462 | 0.00441 |
| AC with shaper held by 1 uF | | 0.00372 | |
| Capacitive divider of the tables (2.42 fF against 673.0 fF and 27.0 fF) | | 0.00345 | |
| C_gs3 / (C_gs3 + C_M11) (0.73 fF against 673.0 fF) | | 0.00108 | |
| Equation (5) in full with the table values | 0.00438 | 0.00442 | 0.00428 |

The capacitive divider of the tables lies 7 % below AC with shaper held, which leaves out the junction of M5's drain on bias to its well on env. The bare form is 71 % low, because M3 is below threshold, so C_gs3 is little more than overlap and the gate-bulk part over M3's well couples most.

## 6 Thresholds on the extracted netlist

signoff runs the sweep deck as the bench shaper_thresholds on the extracted askdemod_shaper at the five locked corners (`python3 -m tams.size.sweep --signoff`, a command bench, because extraction renumbers the devices and the deck must name M3 to read its threshold). M3 is found in the netlist by its terminals. Each corner's sweep starts from the mark envelope that `designs/askdemod/benches/envelope_levels.sh extracted` simulated for the extracted askdemod at commit b58559c, recorded in designs/askdemod/benches/envelope_levels.toml with the SHA-256 of sizes.toml. The bench reads the level as recorded, so a faulted copy is judged on its thresholds alone, and tests/test_thresholds.py fails when the recorded hash differs from the committed sizes.toml. The rows shaper_hysteresis_min and shaper_hysteresis_max of signoff/askdemod.toml hold ΔV to the window of specs/askdemod.toml, 50 mV to 150 mV.

The extracted envelope lies 17 mV to 24 mV below that of the schematic netlist at every corner, mark and space alike. The schematic levels, run again with `envelope_levels.sh schematic` on the netlist of commit 730e3a2, whose circuit and sizes commit ec7c281 keeps, equal the table of section 3 to its third decimal. The levels are given in the following table.

| Corner | Mark, extracted (V) | Space, extracted (V) | Mark, schematic (V) | Space, schematic (V) |
|---|---|---|---|---|
| typ | 1.7361 | 1.5362 | 1.7581 | 1.5560 |
| ss_hot | 1.6988 | 1.5015 | 1.7180 | 1.5186 |
| ff_cold | 1.7473 | 1.5501 | 1.7693 | 1.5706 |
| sf_cold | 1.7344 | 1.5297 | 1.7580 | 1.5516 |
| fs_hot | 1.7227 | 1.5297 | 1.7417 | 1.5470 |

The figures of the bench at commit ec7c281 (`signoff sim signoff/askdemod.toml shaper_thresholds --samples 0`) are given below, beside the same sweep on the schematic netlist at the same mark level (`python3 -m tams.size.sweep --run DIR --corner C --mark M`) and the bench on a copy with the fault m3_cut_to_m4_width (the patch applied, `make netlists layout`, then the same signoff command). V_L lies 76 mV (ff_cold) to 124 mV (ss_hot) above the extracted space envelope.

| Corner | V_H (mV) | V_L (mV) | ΔV (mV) | ΔV, schematic (mV) | V_L, faulted (mV) | ΔV, faulted (mV) |
|---|---|---|---|---|---|---|
| typ | 1736.1 | 1644.8 | 91.3 | 92.1 | 1511.1 | 225.0 |
| ss_hot | 1698.8 | 1625.7 | 73.1 | 73.3 | 1471.2 | 227.6 |
| ff_cold | 1747.3 | 1626.5 | 120.8 | 121.9 | 1496.3 | 251.0 |
| sf_cold | 1734.4 | 1651.3 | 83.1 | 84.1 | 1542.7 | 191.7 |
| fs_hot | 1722.7 | 1611.7 | 111.0 | 111.7 | 1431.9 | 290.8 |

Both rows are met at every corner, with 29 mV to spare under the top of the window at ff_cold and 23 mV above its bottom at ss_hot. The faulted copy passes drc, lvs and pex and misses shaper_hysteresis_max at all five corners, by 42 mV (sf_cold) to 141 mV (fs_hot), so signoff lists the fault as caught. Equation (4) with the faulted sizes predicts 170 mV (sf_cold) to 257 mV (fs_hot) at the recorded levels, above the top of the window plus the 40 mV that tests/test_equation4.py allows the equation at every corner but sf_cold, and 201 mV at typ against 227 mV from the schematic sweep (tests/test_thresholds.py::test_faulted_hysteresis_clears_the_window).

The extracted ΔV at typ is held against the schematic sweep within 10 mV (tests/test_thresholds.py::test_extracted_hysteresis_against_the_schematic, 0.9 mV apart). The bench's settings are those of the sweep deck (0.5 ns maximum step, xmu 0.3), converged against a 0.1 ns reference with reltol 1e-4 (reports/bench_times.md, section 2.4).

## 7 Commands

| Figure | Command |
|---|---|
| section 2, tables | `tams size askdemod` |
| section 2, sweep | `python3 -m pytest -s tests/test_equation4.py -k every_locked_corner` |
| section 3, levels | `designs/askdemod/benches/envelope_levels.sh` |
| section 3, thresholds | `tams size askdemod --mark M` and `python3 -m tams.size.sweep --run build/sweep/C --corner C --mark M` |
| section 4 | `python3 -m pytest -s tests/test_equation4.py -k against_the_sweep` |
| section 5 | `python3 -m pytest -s tests/test_divider.py` |
| section 6, levels | `designs/askdemod/benches/envelope_levels.sh extracted` and `designs/askdemod/benches/envelope_levels.sh schematic` |
| section 6, thresholds | `signoff sim signoff/askdemod.toml shaper_thresholds --samples 0` |
| section 6, prediction | `python3 -m pytest -s tests/test_thresholds.py -k faulted` |
