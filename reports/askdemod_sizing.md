# Area-minimised sizing of askdemod

The sizings, runs and figures below were made on the working tree that became commit 84bf1fc, unless a section names another commit.

## 1 Sizing

`tams size askdemod --spec specs/askdemod.toml --objective area` sizes the shaper and its self-sampled loop (M3, M4, M5, M9, M10 and the capacitor M11) for the smallest bounding box of the top cell. The rectifier and the load driver keep the sizes that the spec fixes, because the rows that hold them (device stress and junction forward bias) are not modelled by the design equations. The estimate of the box is that of tams.area, which runs the layout scripts with the footprint table, so a change of a script changes the estimate with it.

Each candidate is solved with the table currents of every device at its own bias (equations (1) to (4), as in reports/askdemod_shaper.md) at each of the five locked corners, on that corner's mark and space envelope levels. The targets of specs/askdemod.toml are given in the following table. Each is held at every corner, and a candidate that misses one at a corner is not evaluated at the remaining corners.

| Target | Value | Figure from the tables |
|---|---|---|
| mismatch_margin | at least 60 mV | V_L of equation (2) above the space envelope |
| hysteresis_min, hysteresis_max | 50 mV to 150 mV | ΔV of equation (4) |
| ripple_max | at most 0.01 | equation (7) divider of every gate capacitance on bias, on a space with bias at its mark level, M11 from its C(V) table at that bias |
| shaper_ripple_max | at most 1.76 | \|v(shaper)/v(env)\| at the 13.56 MHz carrier on a mark, equation (5) solved with every device's small-signal values |
| settling_max | at most 2 bits | 4.6 time constants (1 %) of C(bias) over the conductance into bias at rest on a mark |
| slew_max | at most 0.23 V/us | current of M9 at rest on a mark over C(bias), the rate at which the loop discharges bias when shaper stays high |
| current_max | at most 20 uA | current of M3 at rest on a mark |
| area_max, estimate_error | 4000 um2 less 1 % | estimated box of the top cell |

The envelope levels in the spec come from designs/askdemod/benches/envelope_levels.sh on the schematic at commit dde2980. The search is scipy's differential evolution over nine variables (W and L of M3, M4 and M5, with M5 taking the length of M3, L of M10 at W = 0.3 um, and W, L and finger count 1, 2 or 4 of M11), seed 20261224, 36 members, 40 generations and no early stop, so every run makes 1476 evaluations. M9 is fixed at 0.3/20 um (section 7), and the hand-sized shaper of askdemod v0 is one member of the first generation. Widths and lengths are snapped to 0.05 um, and the finger width of M11 too. Candidates that miss a target are ranked behind every one that meets them all. The three best members of the last generation are drawn in Magic from a copy of the layout scripts, and the smallest drawn box is kept. In CI the run took 2 min 0 s on 2 cores (reports/ci_budget.md, section 7), and it takes about 1 min on 8.

`make test` runs `make size-check`, which sizes again into build/size/sizes.toml and compares it with the committed file, so CI fails where the sizer no longer reproduces it. numpy and scipy are pinned for that reason.

## 2 Chosen sizes

No member of the 1476 evaluations meets every target with a smaller box than the hand-sized shaper, so the sizer keeps it. Every size of designs/askdemod/sizes.toml equals that of commit 7764fc6, and only its header changed. The shaper's sizes are given in the following table.

| Device | Function | W/L (um) |
|---|---|---|
| M3 | PMOS slicer | 2.0/0.5 |
| M4 | NMOS pull-down | 0.3/4.0 |
| M5 | diode from shaper to bias | 0.6/0.5 |
| M9 | loop switch | 0.3/20 |
| M10 | loop current | 0.3/20 |
| M11 | capacitor on bias, 2 fingers | 20/10 |

The sizer's figures of these sizes at each locked corner, printed at the end of the sizing run, are given in the following table.

| Corner | V_L (V) | Margin (mV) | ΔV (mV) | Ripple (7) | Shaper ripple | Settling (us) | Slew (mV/us) | I(M3) (uA) | C(bias) (fF) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 1.647 | 91.4 | 97.0 | 0.0035 | 1.609 | 0.678 | 152.4 | 0.915 | 702.6 |
| ss_hot | 1.625 | 106.0 | 79.8 | 0.0037 | 1.512 | 0.885 | 159.4 | 0.797 | 695.3 |
| ff_cold | 1.636 | 64.7 | 119.6 | 0.0035 | 1.753 | 0.484 | 166.2 | 1.264 | 714.2 |
| sf_cold | 1.656 | 104.4 | 90.0 | 0.0032 | 1.725 | 0.733 | 100.0 | 0.781 | 698.1 |
| fs_hot | 1.614 | 67.2 | 111.7 | 0.0038 | 1.511 | 0.680 | 226.8 | 1.154 | 713.6 |

The targets that bind are the shaper ripple at ff_cold (1.753 against 1.76) and the slew at fs_hot (227 mV/us against 230 mV/us), both set from these sizes (section 7). The 1522.45 um2 sizing of section 7, which met every signoff row, misses the slew target by 0.2 % even with M9 at 20 um.

## 3 Estimate and drawn box

The table below was made by `python3 -m tams.area designs/askdemod/sizes.toml --drawn build/gds` after `make netlists layout`.

| Cell | Estimated W x H (um) | Estimated area (um2) | Drawn W x H (um) | Drawn area (um2) | Error (%) |
|---|---|---|---|---|---|
| askdemod_rectifier | 45.660 x 16.160 | 737.87 | 45.660 x 16.160 | 737.87 | 0.00 |
| askdemod_shaper | 34.880 x 18.510 | 645.63 | 34.880 x 18.510 | 645.63 | 0.00 |
| askdemod_driver | 18.480 x 7.210 | 133.24 | 18.480 x 7.210 | 133.24 | 0.00 |
| askdemod | 83.400 x 18.510 | 1543.73 | 83.400 x 18.510 | 1543.73 | 0.00 |

The three candidates drawn were 1543.73, 1573.35 and 1614.44 um2, each equal to its estimate. signoff's bench estimate prints the same error (stretch row area_estimate_error, 0 % at every corner), after tams.area has checked that the extracted netlist holds exactly the devices of sizes.toml.

The layout scripts had drawn only the hand sizes, and sizings of the search broke them in drc and lvs. The shaper script now keeps the finger width of M11 on the 5 nm grid (an odd half width left NWell 5 nm past the drawn well, NW.d1 and NW.b1), draws a source contact for every finger of M11, extends the tie past the M10 source where M10 is the longer device, moves M4 right until the bias trunk clears the M10 source riser (M1.b, V1.b), and keeps the ThickGateOx of M3 and M5 0.86 um clear of that of M4 (TGO.f).

## 4 Thresholds at the locked corners

The table below gives, at each corner's own mark envelope, V_L and ΔV predicted from the tables (`tams size askdemod --mark M`) and simulated by the shaper sweep deck on the schematic (`python3 -m tams.size.sweep --run DIR --corner C --mark M`). The predicted V_H is V_L + ΔV of equations (3) and (4). In the sweep, V_H is the mark on which bias settled, and the shaper crosses half of V_SPH on the way up at the envelope given as rise.

| Corner | Mark (V) | V_L tables (V) | V_L sweep (V) | ΔV tables (mV) | ΔV sweep (mV) | V_H tables (V) | V_H sweep (V) | Rise, sweep (V) |
|---|---|---|---|---|---|---|---|---|
| typ | 1.758 | 1.647 | 1.659 | 97.0 | 98.8 | 1.744 | 1.758 | 1.758 |
| ss_hot | 1.718 | 1.625 | 1.639 | 79.8 | 78.8 | 1.705 | 1.718 | 1.666 |
| ff_cold | 1.769 | 1.636 | 1.641 | 119.6 | 128.2 | 1.756 | 1.769 | 1.770 |
| sf_cold | 1.758 | 1.656 | 1.666 | 90.0 | 91.6 | 1.746 | 1.758 | 1.766 |
| fs_hot | 1.742 | 1.614 | 1.625 | 111.7 | 117.4 | 1.726 | 1.742 | 1.672 |

V_L from the tables lies 5 mV to 14 mV below the sweep, and ΔV 1 mV above to 9 mV below it. At ff_cold and sf_cold the shaper rises 1 mV and 8 mV above the mark on which bias settled, so a mark is decided only once the loop has moved bias. The mark-to-space step of 195 mV to 206 mV leaves the space 65 mV to 106 mV below V_L.

The ratio of M4 to M3 from the tables and from the square law, at each corner's own mark, is given in the following table.

| Corner | sqrt(k4/k3), tables | sqrt(β4/β3), square law | Difference (%) |
|---|---|---|---|
| typ | 0.228 | 0.231 | +1.3 |
| ss_hot | 0.162 | 0.230 | +42 |
| ff_cold | 0.287 | 0.226 | -21 |
| sf_cold | 0.266 | 0.218 | -18 |
| fs_hot | 0.193 | 0.237 | +23 |

## 5 Sign-off of the sized cell

`signoff run signoff/askdemod.toml` on the extracted netlists gave SIGNOFF OPEN for the sized cell (8 cores). The CI run of commit 84bf1fc gave the same verdict with the same open rows (reports/ci_budget.md, section 7). drc, lvs and pex pass on all four cells, spec meets 23 of 25 rows with the two start_space rows open as before, and the new stretch row area_estimate_error reads 0 % at every corner. Because the sizes are those of commit 7764fc6, every figure equals that of the CI run of 7764fc6 on a fresh clone. The worst corner of each row is given in the following table, beside askdemod v0 (commit bf3b557, reports/askdemod_v0.md).

| Row | v0 | Sized, worst corner |
|---|---|---|
| cell_area (um2) | 1530.0 | 1543.7 |
| bit_errors_240k, also in 40 samples | 0 | 0 |
| supply_current (uA) | 6.23 (ff_cold) | 12.72 (ff_cold) |
| supply_current_3v3 (uA) | 5.67 (sf_cold) | 11.82 (sf_cold) |
| vol (% of VDD) | 0.017 | 0.023 (sf_cold) |
| voh (% of VDD) | 99.9994 | 99.997 (typ) |
| width_error (% of a bit) | 3.94 (fs_hot) | 4.31 (fs_hot) |
| first_valid_bit | 4 | 2 |
| junction_forward_bias (V) | not measured | 0.059 (ff_cold) |
| device_voltage (V) | not measured | 3.174 (ff_cold) |
| device_voltage_3v3 (V) | not measured | 3.185 (ss_hot) |
| start_mark3_errors | no bench | 0 |
| start_space_errors | no bench | 3 |
| area_estimate_error (%) | no bench | 0 |
| latency (ns, ss_hot, printed) | 374 | 367 |

The cell area grew by 13.7 um2 and the supply current doubled with the driver on inner rails (Design review of askdemod, section 4.2). This sizing keeps the sizes of 7764fc6, so every difference from v0 in the table came with the changes between bf3b557 and 7764fc6, and none with the sizer.

## 6 The planted fault m3_cut_to_m4_width

tests/faults/m3_cut_to_m4_width.patch sets the W of M3 to that of M4 (0.3 um) in sizes.toml, and make writes it into the schematic, the netlists and the layout. signoff builds the faulted copy with `make netlists layout` and simulates bit_errors_240k alone, and prbs240k decodes every bit at the five corners, so signoff reports that no item of the row went from pass to fail. The figures of the faulted copy are given in the following table.

| Corner | bit_errors | latency (ns) | latency of the sized cell (ns) | width_error (% of a bit) |
|---|---|---|---|---|
| typ | 0 | 305 | 229 | 1.53 |
| ss_hot | 0 | 476 | 367 | 4.68 |
| ff_cold | 0 | 223 | 166 | 0.44 |
| sf_cold | 0 | 273 | 203 | 0.31 |
| fs_hot | 0 | 442 | 328 | 5.58 |

The self-sampled loop moves bias down until the weaker M3 balances the loop again, so the threshold follows M3 and only the latency shows the fault. The fault stays planted and open in signoff/pending, and the cell is not made weaker to catch it. Since commit ec7c281 the fault is judged on the row shaper_hysteresis_max of the extracted shaper's thresholds, where it is caught at all five corners (Shaper thresholds of askdemod, section 6).

## 7 Sizings that failed the benches

The first targets held only the static thresholds, the space ripple, the settling and the current. The sizings below met them, or met the targets of their time, and failed a bench. The quick runs were the deck of every locked corner on the schematic with the sizes written into the netlist; the others are `signoff run` on the extracted netlist or the case of tests/test_bench.py. The target added after each is named in the table.

| Box (um2) | Failed at | What was seen | Target added |
|---|---|---|---|
| 1372.5 | ss_hot and fs_hot, 33 errors each (signoff) | in a schematic run at ss_hot, bias followed the envelope down on a space (1.015 V to 0.878 V while env fell 197 mV in about 0.5 us), so shaper stayed high; the loop discharged bias at 0.48 V/us to 0.69 V/us | slew_max |
| 1540.0 | typ (14 errors) and ff_cold (34), quick runs | OUT fell for 21 ns at rising edges, because shaper carried 0.42 V of carrier ripple; the ripple gain from env to shaper was 1.98 to 2.35 | shaper_ripple_max |
| 1455.8 | sf_cold (22) and fs_hot (4), quick runs; at ff_cold ngspice stopped at 5.5 us with a time step too small at rect | the same glitches at a ripple gain of 1.66 to 2.04, with a slew of up to 0.30 V/us | both of the above |
| 1522.45 | the idle_space case (60 spaces at ff, 125 °C, 3.3 V): 53 errors; every signoff row met, also in the 40 samples | with M9 at 9.75 um, shaper sat 0.23 V above vss on the space and bias drooped until shaper rose | M9 fixed at 20 um |
| 1529.85 | fs_hot (2 errors), quick runs | a slew of 0.248 V/us at fs_hot, inside the target of 0.25 V/us of its time | slew_max lowered to 0.23 V/us |

The margin of V_L was raised from 50 mV to 60 mV with the slew target. The slew and shaper ripple targets were then set at the values of the hand-sized shaper, which passes every corner and the idle_space case (0.227 V/us at fs_hot and 1.753 at ff_cold, rounded up). With them, and with the hand-sized shaper as a member of the first generation, no smaller box meets every target. The 1522.45 um2 sizing with M9 at 20 um misses only the slew target, by 0.2 %, and was not run. Neither failure mechanism is visible to equations (1) to (4), and the two targets stand in for them through first-order models, so a sizing is signed off only by the benches.

## 8 Commands

| Result | Command |
|---|---|
| sizes.toml and the figures of section 2 | `tams size askdemod --spec specs/askdemod.toml --objective area` |
| the idle_space case | `python3 -m pytest tests/test_bench.py -k idle_space` |
| the reproduction in CI | `make size-check` |
| section 3 | `python3 -m tams.area designs/askdemod/sizes.toml --drawn build/gds` |
| section 4 | `tams size askdemod --mark M` and `python3 -m tams.size.sweep --run DIR --corner C --mark M` |
| sections 5 and 6 | `signoff run signoff/askdemod.toml` |
| conductance, current and shaper ripple against ngspice | `python3 -m pytest -s tests/test_search.py -k ngspice` |
