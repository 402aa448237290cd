# Start-up from spaces: held preset of bias

## 1 Attempt

The shaper of askdemod keeps its decision threshold on bias, the gate of the capacitor M11. When the data opens with spaces, the loop settles bias on the space envelope as if it were a mark, and OUT reads the opening spaces as marks (Design review of askdemod, section 4.1). A constant 2.5 V carrier cannot be told from a constant 2.8 V one without an absolute reference, so bias must start near its space level at power-up if start_space and the opening marks of prbs64 and start_mark3 are both to be read from bit 4.

This attempt holds bias at a fixed preset through the supply ramp and the first 3 us, and so finds the window of presets that a reference would have to hit. The elements are an ideal source and an ideal switch of the study deck and are not part of the cell. The preset section of each deck is the following.

```spice
.param preset = 1.0

Vpreset  preset   0  {preset}
* The switch opens as its control crosses 0.5 V, 0.5 ns after 3 us.
Vhold    hold     0  pwl(0 1 3u 1 3.001u 0)
Shold    preset   xdut.xshaper.bias  hold  0  preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15
```

The switch joins bias to the source through 1 kOhm from t = 0 and leaves 1e15 Ohm once it opens. The preset was swept from 0.900 V to 1.200 V in steps of 25 mV.

The run deck that signoff sim wrote for start_mark3 at typ and 1.0 V was run again with ngspice and one more wrdata line for bias, to check the switch. bias stays at 1.000 V up to 3 us and then follows the loop, to 1.017 V at 3.1 us and 1.035 V at 4 us.

## 2 Runs

The decks, netlist and set-up of the runs are given in the following table.

| Item | Value |
|---|---|
| Decks | designs/askdemod/benches/attempts/held_start_space.sp, held_start_mark3.sp and held_prbs16.sp |
| Generator of the decks | designs/askdemod/benches/attempts/decks.py, from the start-up benches of tams.bench |
| Configuration | designs/askdemod/benches/attempts/attempts.toml, which includes the locked limits for the corners |
| Netlist | build/spice/askdemod.spice, the xschem netlist that `make netlists` writes |
| Commit | 5a7a0a2 |
| Simulator | ngspice in batch mode through signoff sim, one thread and seed 1 for every run |
| Printout | reports/attempts/start_space_held_preset.txt |

The runs were made in a clean clone of the repository checked out at commit 5a7a0a2, with PDK=ihp-sg13g2, the project's Python environment first on PATH and HOME on a folder that holds an empty .xschem. The netlists were written there with `make -o .venv/installed netlists`, which keeps that environment, and the attempts folder was copied into the clone. The following command was run from the clone's root, with at most three runs at once.

```sh
signoff sim designs/askdemod/benches/attempts/attempts.toml \
    held_start_space held_start_mark3 held_prbs16 \
    --samples 0 --schematic --corner typ,ss_hot,ff_cold,sf_cold,fs_hot \
    --at preset=0.9,0.925,0.95,0.975,1.0,1.025,1.05,1.075,1.1,1.125,1.15,1.175,1.2 \
    -j 3 --out build/attempts/held
```

Each deck is rendered as the committed start-up benches are, with the preset section, probes of bias and nb, and a run that ends one and a half bits after bit 16, one bit later than the start-up benches of commit 5a7a0a2, so that a late last decision is still judged. prbs16 is bits 1 to 16 of prbs64 (seven marks, six spaces, then 1 0 0). The figures are those of tams.link, which judges bits 4 to 16, and of the deck's probes. A first valid bit of 17 means that bit 16 itself is wrong, and a latency of 0 ns means that OUT had no edge to match. The tables of section 3 were made from the printout with `python3 designs/askdemod/benches/attempts/tables.py reports/attempts/start_space_held_preset.txt`, with `--window` and with `--pattern NAME --presets 0.95,1.0,1.05,1.1`.

## 3 Figures

### 3.1 Window

The verdict of every preset at every corner is given in the following table. A pattern passes with no bit error and a first valid bit of 4 or less, and each failing pattern is given with its bit errors and first valid bit.

| Preset, V | typ | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.900 | start_space (3, 8) | start_space (3, 8) | start_space (3, 8) | pass | start_space (3, 8) |
| 0.925 | pass | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 0.950 | pass | pass | pass | pass | start_space (3, 8) |
| 0.975 | pass | pass | pass | pass | start_space (3, 8) |
| 1.000 | pass | pass | pass | pass | pass |
| 1.025 | pass | pass | pass | pass | pass |
| 1.050 | pass | pass | start_space (2, 8) | start_space (3, 17) | pass |
| 1.075 | start_space (1, 17) | pass | start_space (3, 17), start_mark3 (2, 6), prbs16 (3, 8) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | pass |
| 1.100 | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (1, 13) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | pass |
| 1.125 | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (2, 8) |
| 1.150 | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (6, 15), prbs16 (5, 17) |
| 1.175 | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) |
| 1.200 | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) | start_space (3, 17), start_mark3 (8, 17), prbs16 (5, 17) |

The presets that pass all three patterns at each corner are summarised in the following table, with the same presets as fractions of VDD.

| Corner | VDD, V | Lowest passing preset, V | Highest passing preset, V | Fraction of VDD |
|---|---|---|---|---|
| typ | 3.3 | 0.925 | 1.050 | 0.280 to 0.318 |
| ss_hot | 3.0 | 0.950 | 1.075 | 0.317 to 0.358 |
| ff_cold | 3.3 | 0.925 | 1.025 | 0.280 to 0.311 |
| sf_cold | 3.0 | 0.900 (lowest run) | 1.025 | 0.300 to 0.342 |
| fs_hot | 3.3 | 1.000 | 1.100 | 0.303 to 0.333 |

### 3.2 Figures at four presets

The figures of each pattern at 0.95 V, 1.00 V, 1.05 V and 1.10 V are given in the following tables, and the other presets are in the printout. bias at 200 ns and at 3 us is the preset itself, because the switch is still closed.

start_space:

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 0 | 1 | 200 | 0.950 | 0.950 | 0.950 | 1.060 |
| 0.950 | ss_hot | 0 | 1 | 272 | 0.950 | 0.950 | 0.950 | 0.950 |
| 0.950 | ff_cold | 0 | 1 | 153 | 0.950 | 0.950 | 0.950 | 1.070 |
| 0.950 | sf_cold | 0 | 1 | 171 | 0.950 | 0.950 | 0.950 | 1.096 |
| 0.950 | fs_hot | 3 | 8 | 295 | 0.950 | 0.950 | 0.926 | 0.938 |
| 1.000 | typ | 0 | 1 | 200 | 1.000 | 1.000 | 1.000 | 1.060 |
| 1.000 | ss_hot | 0 | 1 | 267 | 1.000 | 1.000 | 1.000 | 0.950 |
| 1.000 | ff_cold | 0 | 1 | 166 | 1.000 | 1.000 | 1.000 | 1.069 |
| 1.000 | sf_cold | 0 | 1 | 183 | 1.000 | 1.000 | 1.000 | 1.097 |
| 1.000 | fs_hot | 0 | 1 | 236 | 1.000 | 1.000 | 1.000 | 0.938 |
| 1.050 | typ | 0 | 1 | 205 | 1.050 | 1.050 | 1.050 | 1.062 |
| 1.050 | ss_hot | 0 | 1 | 320 | 1.050 | 1.050 | 1.050 | 0.950 |
| 1.050 | ff_cold | 2 | 8 | 167 | 1.050 | 1.050 | 1.050 | 1.070 |
| 1.050 | sf_cold | 3 | 17 | 0 | 1.050 | 1.050 | 1.050 | 1.097 |
| 1.050 | fs_hot | 0 | 1 | 246 | 1.050 | 1.050 | 1.050 | 0.938 |
| 1.100 | typ | 3 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.061 |
| 1.100 | ss_hot | 1 | 13 | 597 | 1.100 | 1.100 | 1.100 | 0.950 |
| 1.100 | ff_cold | 3 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.071 |
| 1.100 | sf_cold | 3 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.098 |
| 1.100 | fs_hot | 0 | 1 | 298 | 1.100 | 1.100 | 1.100 | 0.937 |

start_mark3:

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 0 | 2 | 204 | 0.950 | 0.951 | 1.040 | 1.059 |
| 0.950 | ss_hot | 0 | 2 | 275 | 0.950 | 0.950 | 1.052 | 0.946 |
| 0.950 | ff_cold | 0 | 2 | 158 | 0.950 | 0.951 | 1.036 | 1.066 |
| 0.950 | sf_cold | 0 | 2 | 190 | 0.950 | 0.950 | 1.028 | 1.096 |
| 0.950 | fs_hot | 0 | 2 | 236 | 0.950 | 0.951 | 1.068 | 0.935 |
| 1.000 | typ | 0 | 2 | 204 | 1.000 | 1.000 | 1.040 | 1.061 |
| 1.000 | ss_hot | 0 | 2 | 279 | 1.000 | 1.000 | 1.052 | 0.946 |
| 1.000 | ff_cold | 0 | 2 | 158 | 1.000 | 1.000 | 1.035 | 1.066 |
| 1.000 | sf_cold | 0 | 2 | 192 | 1.000 | 1.000 | 1.026 | 1.096 |
| 1.000 | fs_hot | 0 | 2 | 236 | 1.000 | 1.000 | 1.068 | 0.935 |
| 1.050 | typ | 0 | 2 | 205 | 1.050 | 1.050 | 1.039 | 1.060 |
| 1.050 | ss_hot | 0 | 2 | 279 | 1.050 | 1.050 | 1.052 | 0.946 |
| 1.050 | ff_cold | 0 | 2 | 156 | 1.050 | 1.050 | 1.037 | 1.066 |
| 1.050 | sf_cold | 0 | 3 | 195 | 1.050 | 1.050 | 1.027 | 1.097 |
| 1.050 | fs_hot | 0 | 2 | 237 | 1.050 | 1.050 | 1.068 | 0.935 |
| 1.100 | typ | 8 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.060 |
| 1.100 | ss_hot | 0 | 2 | 279 | 1.100 | 1.100 | 1.052 | 0.947 |
| 1.100 | ff_cold | 8 | 17 | 0 | 1.100 | 1.100 | 1.101 | 1.068 |
| 1.100 | sf_cold | 8 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.095 |
| 1.100 | fs_hot | 0 | 2 | 235 | 1.100 | 1.100 | 1.069 | 0.935 |

prbs16:

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 0 | 2 | 203 | 0.950 | 0.951 | 1.040 | 1.059 |
| 0.950 | ss_hot | 0 | 2 | 319 | 0.950 | 0.950 | 1.052 | 0.946 |
| 0.950 | ff_cold | 0 | 2 | 148 | 0.950 | 0.951 | 1.036 | 1.066 |
| 0.950 | sf_cold | 0 | 2 | 179 | 0.950 | 0.950 | 1.028 | 1.096 |
| 0.950 | fs_hot | 0 | 2 | 296 | 0.950 | 0.951 | 1.068 | 0.935 |
| 1.000 | typ | 0 | 2 | 204 | 1.000 | 1.000 | 1.040 | 1.061 |
| 1.000 | ss_hot | 0 | 2 | 319 | 1.000 | 1.000 | 1.052 | 0.946 |
| 1.000 | ff_cold | 0 | 2 | 149 | 1.000 | 1.000 | 1.035 | 1.066 |
| 1.000 | sf_cold | 0 | 2 | 176 | 1.000 | 1.000 | 1.026 | 1.096 |
| 1.000 | fs_hot | 0 | 2 | 294 | 1.000 | 1.000 | 1.068 | 0.935 |
| 1.050 | typ | 0 | 2 | 204 | 1.050 | 1.050 | 1.039 | 1.060 |
| 1.050 | ss_hot | 0 | 2 | 319 | 1.050 | 1.050 | 1.052 | 0.946 |
| 1.050 | ff_cold | 0 | 2 | 147 | 1.050 | 1.050 | 1.036 | 1.066 |
| 1.050 | sf_cold | 0 | 3 | 176 | 1.050 | 1.050 | 1.027 | 1.097 |
| 1.050 | fs_hot | 0 | 2 | 297 | 1.050 | 1.050 | 1.068 | 0.935 |
| 1.100 | typ | 5 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.060 |
| 1.100 | ss_hot | 0 | 2 | 318 | 1.100 | 1.100 | 1.052 | 0.947 |
| 1.100 | ff_cold | 5 | 17 | 0 | 1.100 | 1.100 | 1.101 | 1.068 |
| 1.100 | sf_cold | 5 | 17 | 0 | 1.100 | 1.100 | 1.100 | 1.095 |
| 1.100 | fs_hot | 0 | 2 | 294 | 1.100 | 1.100 | 1.068 | 0.935 |

## 4 Conclusion

A held preset passes all three patterns at all five corners only from 1.000 V to 1.025 V. Below the window of a corner, the space envelope still keeps shaper high, and once the switch opens the loop settles bias on the space envelope as without a preset. At fs_hot and 0.95 V, bias falls to 0.926 V by bit 4, the level of every initial-charge run at that corner (Start-up from spaces: initial charge on bias, section 3.2), and start_space reads 3 bit errors with a first valid bit of 8. Above the window, shaper stays low on the marks. M5 charges bias and M9 discharges it only while shaper is high, so bias stays at the preset and OUT stays low for the whole run. At the highest presets start_mark3 reads all 8 marks of bits 4 to 16 as spaces.

start_space_errors and start_space_first_valid_bit are judged on the cell alone, and the source is an ideal element outside it, so this attempt does not meet them. To replace it, the cell would need a reference that sets bias between 1.000 V and 1.025 V at every corner. The true common window lies between the failing neighbours 0.975 V and 1.050 V, so it is at most 75 mV wide, and no fraction of VDD on this grid passes at all five corners (ss_hot needs at least 0.317 of VDD and ff_cold at most 0.311). nb, the only reference that the cell holds, spans 0.94 V to 1.10 V over the corners (Start-up from spaces: preset of bias from nb, section 3).

Note that the Design review of askdemod, section 4.1, gives a common window of 0.975 V to 1.025 V and a lower edge of 0.975 V at fs_hot. In these runs 0.975 V fails start_space at fs_hot (3 bit errors, first valid bit 8), and the lower edges at typ and ff_cold are 0.925 V. The upper edges agree.
