# Start-up from spaces: preset of bias from nb

## 1 Attempt

The shaper of askdemod keeps its decision threshold on bias, the gate of the capacitor M11. When the data opens with spaces, the loop settles bias on the space envelope as if it were a mark, and OUT reads the opening spaces as marks (Design review of askdemod, section 4.1). A constant 2.5 V carrier cannot be told from a constant 2.8 V one without an absolute reference, so bias must start near its space level at power-up if start_space and the opening marks of prbs64 and start_mark3 are both to be read from bit 4.

This attempt presets bias from the one reference that the cell already holds, the rectifier's nb (the diode M8 fed by M12), which sets the clamp of rect and the currents of M7 and M15. An ideal buffer copies nb, so nb is not loaded, and the same switch as in the held preset joins the copy to bias until 3 us. The elements are ideal elements of the study deck and are not part of the cell. The preset section of each deck is the following.

```spice
* An ideal buffer copies the rectifier's reference nb, so nb is not loaded.
Enb      nb_copy  0  xdut.xrectifier.nb  0  1
* The switch opens as its control crosses 0.5 V, 0.5 ns after 3 us.
Vhold    hold     0  pwl(0 1 3u 1 3.001u 0)
Shold    nb_copy  xdut.xshaper.bias  hold  0  preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1k roff=1e15
```

The run deck that signoff sim wrote for start_space at typ was run again with ngspice and one more wrdata line for bias and nb, to check the copy. bias follows nb through the supply ramp, and both read 1.062 V at 3 us.

## 2 Runs

The decks, netlist and set-up of the runs are given in the following table.

| Item | Value |
|---|---|
| Decks | designs/askdemod/benches/attempts/nb_start_space.sp, nb_start_mark3.sp and nb_prbs16.sp |
| Generator of the decks | designs/askdemod/benches/attempts/decks.py, from the start-up benches of tams.bench |
| Configuration | designs/askdemod/benches/attempts/attempts.toml, which includes the locked limits for the corners |
| Netlist | build/spice/askdemod.spice, the xschem netlist that `make netlists` writes |
| Commit | 5a7a0a2 |
| Simulator | ngspice in batch mode through signoff sim, one thread and seed 1 for every run |
| Printout | reports/attempts/start_space_nb_preset.txt |

The runs were made in a clean clone of the repository checked out at commit 5a7a0a2, with PDK=ihp-sg13g2, the project's Python environment first on PATH and HOME on a folder that holds an empty .xschem. The netlists were written there with `make -o .venv/installed netlists`, which keeps that environment, and the attempts folder was copied into the clone. The following command was run from the clone's root, with at most three runs at once.

```sh
signoff sim designs/askdemod/benches/attempts/attempts.toml \
    nb_start_space nb_start_mark3 nb_prbs16 \
    --samples 0 --schematic --corner typ,ss_hot,ff_cold,sf_cold,fs_hot \
    -j 3 --out build/attempts/nb
```

Each deck is rendered as the committed start-up benches are, with the preset section, probes of bias and nb, and a run that ends one and a half bits after bit 16, one bit later than the start-up benches of commit 5a7a0a2, so that a late last decision is still judged. prbs16 is bits 1 to 16 of prbs64 (seven marks, six spaces, then 1 0 0). The figures are those of tams.link, which judges bits 4 to 16, and of the deck's probes. A first valid bit of 17 means that bit 16 itself is wrong, and a latency of 0 ns means that OUT had no edge to match. The tables of section 3 were made from the printout with `python3 designs/askdemod/benches/attempts/tables.py reports/attempts/start_space_nb_preset.txt --pattern NAME`.

## 3 Figures

The figures of each pattern at every corner are given in the following tables. A pattern passes with no bit error and a first valid bit of 4 or less. bias at 200 ns is near 0 V because nb itself forms only as VDD rises.

start_space:

| Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|
| typ | 0 | 2 | 204 | -0.012 | 1.062 | 1.062 | 1.062 |
| ss_hot | 0 | 2 | 269 | -0.016 | 0.951 | 0.950 | 0.950 |
| ff_cold | 5 | 17 | 1683 | -0.010 | 1.071 | 1.071 | 1.070 |
| sf_cold | 3 | 17 | 0 | -0.007 | 1.099 | 1.098 | 1.098 |
| fs_hot | 3 | 8 | 294 | -0.022 | 0.938 | 0.926 | 0.937 |

start_mark3:

| Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|
| typ | 0 | 2 | 205 | -0.014 | 1.060 | 1.040 | 1.059 |
| ss_hot | 0 | 1 | 273 | -0.017 | 0.947 | 1.051 | 0.946 |
| ff_cold | 0 | 3 | 157 | -0.001 | 1.069 | 1.036 | 1.065 |
| sf_cold | 8 | 17 | 0 | -0.008 | 1.097 | 1.097 | 1.097 |
| fs_hot | 0 | 1 | 235 | -0.027 | 0.936 | 1.069 | 0.935 |

prbs16:

| Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|
| typ | 0 | 2 | 205 | -0.014 | 1.060 | 1.039 | 1.059 |
| ss_hot | 0 | 1 | 321 | -0.017 | 0.947 | 1.051 | 0.946 |
| ff_cold | 0 | 3 | 147 | -0.001 | 1.069 | 1.036 | 1.065 |
| sf_cold | 5 | 17 | 0 | -0.008 | 1.097 | 1.097 | 1.097 |
| fs_hot | 0 | 1 | 295 | -0.027 | 0.936 | 1.069 | 0.935 |

## 4 Conclusion

The copy of nb passes all three patterns only at typ and ss_hot. start_space fails at ff_cold, sf_cold and fs_hot, and start_mark3 and prbs16 fail at sf_cold, where OUT never rises.

nb falls with temperature, from 1.07 V to 1.10 V at the cold corners to 0.94 V to 0.95 V at the hot ones, while the window of the held preset moves the other way (Start-up from spaces: held preset of bias, section 3.1). nb lies above that window at ff_cold (1.070 V against at most 1.025 V) and sf_cold (1.098 V against at most 1.025 V), so marks read as spaces there and bias is never corrected, because M5 and M9 move it only while shaper is high. At fs_hot nb lies below it (0.937 V against at least 1.000 V), and the loop settles bias on the space envelope as without a preset. At ff_cold OUT follows start_space with a median delay of 1.68 us, which gives 5 bit errors.

nb spreads over 160 mV across the corners, against a common window of at most 75 mV, and no fixed scaling of nb passes everywhere on the 25 mV grid of the held preset (fs_hot needs at least 1.067 times nb and sf_cold at most 0.934 times). start_space_errors and start_space_first_valid_bit are judged on the cell alone, and the buffer and switch are ideal elements outside it, so this attempt does not meet them.

Note that the Design review of askdemod, section 4.1, reports start_mark3 failing at ff_cold and a start_space latency of 2.4 us at typ that could not be judged. In these runs start_mark3 passes at ff_cold (first valid bit 3), and typ passes all three patterns with a latency of about 204 ns.
