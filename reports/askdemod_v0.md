# askdemod v0: hand-sized demodulator

## 1 Circuit

The demodulator follows Fig. 2 of "Self-Sampled All-MOS ASK Demodulator for Lower ISM Band Applications", with the input stage changed so that IN touches only a gate. M1, a PMOS capacitor, couples the carrier onto rect, and M13, an NMOS capacitor, divides its swing to about half of the input. M6 clamps the lowest point of rect between 0.08 V and 0.18 V from the reference nb (M8 diode fed by M12), and M7 bleeds rect so that its level follows the amplitude down. rect therefore swings between about 0.1 V and 3.0 V, inside the rails, and keeps the mark-space step of its peak-to-peak swing. M2 is the peak detector, a source follower onto env, which M14 holds and M15 discharges.

The shaper is that of the paper. M3 and M5 share an N-well tied to env, so neither has body effect and their thresholds cancel in equation (2). M4 sets the shaper's current from bias, and M9 with M10 discharges bias only while shaper is high, at a small fraction of the M4 current. The load driver is a Schmitt inverter (MP1, MP2, MPF, MN1, MN2, MNF) followed by an output inverter (MP3, MN3). The Schmitt thresholds (0.93 V to 1.09 V rising, 0.44 V to 0.57 V falling over the corners) keep the envelope ripple on shaper from chattering OUT.

The devices added to those of the paper are listed in the following table.

| Device | Function |
|---|---|
| M12 | reference current source, gate on vss |
| M13 | MOS capacitor dividing the coupled carrier |
| M14 | MOS capacitor holding env |
| M15 | env discharge |
| MPF, MNF, MP2, MN2 | Schmitt feedback and the second device of each stack |

The sizes are in designs/askdemod/sizes.toml, marked hand-sized. They were chosen from ngspice runs of the prbs240k deck on the schematic at the five locked corners and at six crossings of the ranges (ss at -40 °C and 3.0 V or 3.3 V, ff at 125 °C and 3.0 V or 3.3 V, sf at 125 °C and 3.3 V, fs at -40 °C and 3.0 V). Four earlier sizings failed there and were changed:

| Tried | Failed at | Cause |
|---|---|---|
| M3 and M5 wells on vdd, M5 narrow | ff at 125 °C | M3 stayed in triode at the mark, so the space did not turn it off |
| M3 and M5 wells on vdd, M5 wider | ss at -40 °C and 3.0 V | too little headroom: bias settled at 0.66 V, M4 carried about 4 nA and shaper took more than a bit to fall |
| M5 well on shaper | typ, ff at 125 °C, sf_cold | when shaper fell, the p+ drain of M5 (bias) was forward-biased into its well, and bias fell with shaper |
| plain first inverter | fs_hot, fs at -40 °C and 3.0 V | OUT chattered while shaper crossed the inverter threshold in carrier-rate steps |

## 2 Sign-off figures

The figures below are from `bash .ci/run` on a fresh clone at commit bf3b557, which ran `signoff run signoff/askdemod.toml` on the extracted netlists (parasitics "rc"). The verdict was SIGNOFF OPEN: drc, lvs and pex passed on all four cells, and every spec row that prbs240k prints was met. The rows still open are listed in section 3.

The cell measures 82.66 um by 18.51 um (the figure askdemod.area_um2 is 1530.0 um2), with 74.7 um2 for the driver, 645.6 um2 for the shaper and 737.9 um2 for the rectifier. The stretch row cell_area_paper (at most 3232 um2) is met.

The binding rows of prbs240k at each corner are given in the following table. supply_current is judged at 3.3 V, so the slow and skewed corners run once more at that supply.

| Figure | Limit | typ | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| idd_ua at 3.3 V | at most 120 | 4.39 | 3.25 | 6.23 | 5.67 | 3.63 |
| vol_pct | at most 10 | 0.016 | 0.0045 | 0.0041 | 0.017 | 0.0049 |
| voh_pct | at least 90 | 99.9999 | 99.9999 | 99.9994 | 99.9999 | 99.9998 |
| width_error_pct | at most 25 | 0.72 | 3.62 | 0.86 | 1.92 | 3.94 |
| first_valid_bit | at most 4 | 4 | 4 | 4 | 4 | 4 |
| latency_ns | printed | 235 | 374 | 184 | 210 | 337 |
| iin_peak_ua | printed | 56.6 | 53.7 | 59.4 | 57.2 | 55.7 |
| fom, kb/s/(mW um2) | stretch | 0.471 | 0.891 | 0.332 | 0.518 | 0.569 |

The 40 mismatch samples at typ gave the following spread.

| Figure | Limit | Least | Greatest | Mean |
|---|---|---|---|---|
| bit_errors | 0 | 0 | 0 | 0 |
| idd_ua | at most 120 | 4.29 | 4.49 | 4.38 |
| vol_pct | at most 10 | 0.0048 | 0.018 | 0.0145 |
| voh_pct | at least 90 | 99.9998 | 99.9999 | 99.9999 |
| width_error_pct | at most 25 | 0.39 | 1.01 | 0.67 |
| first_valid_bit | at most 4 | 4 | 4 | 4 |

## 3 Open items

The stress rows junction_forward_bias and device_voltage were not measured, because the post script does not yet print forward_bias_v and device_voltage_v. From the node voltages of the schematic runs at the eleven corners above, rect stayed between 0.08 V and 3.01 V after the supply ramp, so no junction on rect was forward biased by more than 0.08 V and no gate on rect saw more than 3.01 V to the substrate. This is a reading of node extremes, not the row's figure. An earlier run without damping of the trapezoidal rule showed OUT 0.25 V above VDD, and that overshoot was the integration ringing at a 5 ns step, which `.option xmu=0.3` removed (OUT stayed within 1 mV of the rails).

The start-up rows (start_space and start_mark3) have no bench yet. The stretch rows at 1 Mb/s, 1.2 Mb/s and 40.68 MHz and the area estimate have no bench yet, and no [[fault]] is planted.

`make lvs-klayout` matched all four cells with the kit's KLayout LVS deck at commit d1a0451.
