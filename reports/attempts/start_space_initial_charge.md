# Start-up from spaces: initial charge on bias

## 1 Attempt

The shaper of askdemod keeps its decision threshold on bias, the gate of the capacitor M11. When the data opens with spaces, the loop settles bias on the space envelope as if it were a mark, and OUT reads the opening spaces as marks (Design review of askdemod, section 4.1). A constant 2.5 V carrier cannot be told from a constant 2.8 V one without an absolute reference, so bias must start near its space level at power-up if start_space and the opening marks of prbs64 and start_mark3 are both to be read from bit 4.

This attempt gives bias an initial charge only. The element is an ideal initial condition of the study deck and is not part of the cell. The preset section of each deck is the following.

```spice
.param preset = 1.0
.ic v(xdut.xshaper.bias) = {preset}
```

Without uic, ngspice holds bias at the preset in the operating point at t = 0, when VDD and the carrier are still at 0 V, and releases it from the first time step. The preset was swept from 0.95 V to 1.20 V in steps of 50 mV.

## 2 Runs

The decks, netlist and set-up of the runs are given in the following table.

| Item | Value |
|---|---|
| Decks | designs/askdemod/benches/attempts/charge_start_space.sp, charge_start_mark3.sp and charge_prbs16.sp |
| Generator of the decks | designs/askdemod/benches/attempts/decks.py, from the start-up benches of tams.bench |
| Configuration | designs/askdemod/benches/attempts/attempts.toml, which includes the locked limits for the corners |
| Netlist | build/spice/askdemod.spice, the xschem netlist that `make netlists` writes |
| Commit | 5a7a0a2 |
| Simulator | ngspice in batch mode through signoff sim, one thread and seed 1 for every run |
| Printout | reports/attempts/start_space_initial_charge.txt |

The runs were made in a clean clone of the repository checked out at commit 5a7a0a2, with PDK=ihp-sg13g2, the project's Python environment first on PATH and HOME on a folder that holds an empty .xschem. The netlists were written there with `make -o .venv/installed netlists`, which keeps that environment, and the attempts folder was copied into the clone. The following command was run from the clone's root, with at most three runs at once.

```sh
signoff sim designs/askdemod/benches/attempts/attempts.toml \
    charge_start_space charge_start_mark3 charge_prbs16 \
    --samples 0 --schematic --corner typ,ss_hot,ff_cold,sf_cold,fs_hot \
    --at preset=0.95,1.0,1.05,1.1,1.15,1.2 -j 3 --out build/attempts/charge
```

Each deck is rendered as the committed start-up benches are, with the preset section, probes of bias and nb, and a run that ends one and a half bits after bit 16, one bit later than the start-up benches of commit 5a7a0a2, so that a late last decision is still judged. prbs16 is bits 1 to 16 of prbs64 (seven marks, six spaces, then 1 0 0). The figures are those of tams.link, which judges bits 4 to 16, and of the deck's probes. A first valid bit of 17 means that bit 16 itself is wrong, and a latency of 0 ns means that OUT had no edge to match. The tables of sections 3.1 to 3.3 were made from the printout with `python3 designs/askdemod/benches/attempts/tables.py reports/attempts/start_space_initial_charge.txt`, with `--window`, `--pattern start_space` and `--pattern NAME --presets 0.95,1.1,1.2`.

## 3 Figures

### 3.1 Verdict

The verdict of every preset at every corner is given in the following table. A pattern passes with no bit error and a first valid bit of 4 or less, and each failing pattern is given with its bit errors and first valid bit.

| Preset, V | typ | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0.950 | start_space (3, 8) | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 1.000 | start_space (3, 8) | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 1.050 | start_space (3, 8) | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 1.100 | pass | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 1.150 | pass | start_space (3, 8) | pass | pass | start_space (3, 8) |
| 1.200 | pass | start_space (3, 8) | pass | pass | start_space (3, 8) |

### 3.2 start_space

The figures of start_space at every preset are given in the following table.

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 3 | 8 | 202 | 0.877 | 0.893 | 0.892 | 1.061 |
| 0.950 | ss_hot | 3 | 8 | 318 | 0.724 | 0.907 | 0.907 | 0.950 |
| 0.950 | ff_cold | 0 | 1 | 154 | 0.934 | 0.938 | 0.939 | 1.070 |
| 0.950 | sf_cold | 0 | 1 | 172 | 0.932 | 0.936 | 0.936 | 1.097 |
| 0.950 | fs_hot | 3 | 8 | 298 | 0.719 | 0.927 | 0.926 | 0.939 |
| 1.000 | typ | 3 | 8 | 204 | 0.891 | 0.893 | 0.893 | 1.064 |
| 1.000 | ss_hot | 3 | 8 | 318 | 0.742 | 0.908 | 0.907 | 0.949 |
| 1.000 | ff_cold | 0 | 1 | 153 | 0.955 | 0.959 | 0.960 | 1.070 |
| 1.000 | sf_cold | 0 | 1 | 172 | 0.953 | 0.958 | 0.958 | 1.098 |
| 1.000 | fs_hot | 3 | 8 | 297 | 0.733 | 0.927 | 0.926 | 0.938 |
| 1.050 | typ | 3 | 8 | 204 | 0.904 | 0.892 | 0.892 | 1.061 |
| 1.050 | ss_hot | 3 | 8 | 319 | 0.761 | 0.907 | 0.907 | 0.949 |
| 1.050 | ff_cold | 0 | 1 | 161 | 0.969 | 0.973 | 0.974 | 1.069 |
| 1.050 | sf_cold | 0 | 1 | 174 | 0.967 | 0.971 | 0.971 | 1.101 |
| 1.050 | fs_hot | 3 | 8 | 296 | 0.749 | 0.926 | 0.927 | 0.939 |
| 1.100 | typ | 0 | 1 | 199 | 0.917 | 0.922 | 0.922 | 1.063 |
| 1.100 | ss_hot | 3 | 8 | 319 | 0.782 | 0.907 | 0.907 | 0.948 |
| 1.100 | ff_cold | 0 | 1 | 162 | 0.979 | 0.983 | 0.983 | 1.071 |
| 1.100 | sf_cold | 0 | 1 | 177 | 0.978 | 0.982 | 0.982 | 1.099 |
| 1.100 | fs_hot | 3 | 8 | 297 | 0.766 | 0.926 | 0.926 | 0.939 |
| 1.150 | typ | 0 | 1 | 200 | 0.931 | 0.936 | 0.936 | 1.064 |
| 1.150 | ss_hot | 3 | 8 | 320 | 0.800 | 0.907 | 0.907 | 0.951 |
| 1.150 | ff_cold | 0 | 1 | 165 | 0.989 | 0.993 | 0.993 | 1.070 |
| 1.150 | sf_cold | 0 | 1 | 180 | 0.989 | 0.993 | 0.993 | 1.097 |
| 1.150 | fs_hot | 3 | 8 | 297 | 0.785 | 0.926 | 0.926 | 0.937 |
| 1.200 | typ | 0 | 1 | 201 | 0.946 | 0.950 | 0.950 | 1.063 |
| 1.200 | ss_hot | 3 | 8 | 320 | 0.820 | 0.907 | 0.908 | 0.951 |
| 1.200 | ff_cold | 0 | 1 | 167 | 0.999 | 1.003 | 1.003 | 1.069 |
| 1.200 | sf_cold | 0 | 1 | 186 | 0.998 | 1.002 | 1.002 | 1.101 |
| 1.200 | fs_hot | 3 | 8 | 295 | 0.801 | 0.927 | 0.927 | 0.939 |

### 3.3 start_mark3 and prbs16

start_mark3 and prbs16 passed at every preset and corner, with a first valid bit of 2 throughout. Their figures at three of the six presets are given in the following tables, and the other presets are in the printout.

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 0 | 2 | 204 | 0.872 | 1.038 | 1.039 | 1.061 |
| 0.950 | ss_hot | 0 | 2 | 275 | 0.702 | 1.052 | 1.052 | 0.945 |
| 0.950 | ff_cold | 0 | 2 | 156 | 0.933 | 1.037 | 1.037 | 1.069 |
| 0.950 | sf_cold | 0 | 2 | 197 | 0.931 | 1.029 | 1.029 | 1.098 |
| 0.950 | fs_hot | 0 | 2 | 235 | 0.701 | 1.069 | 1.068 | 0.933 |
| 1.100 | typ | 0 | 2 | 205 | 0.903 | 1.041 | 1.038 | 1.059 |
| 1.100 | ss_hot | 0 | 2 | 277 | 0.734 | 1.051 | 1.052 | 0.944 |
| 1.100 | ff_cold | 0 | 2 | 156 | 0.974 | 1.037 | 1.038 | 1.072 |
| 1.100 | sf_cold | 0 | 2 | 195 | 0.971 | 1.028 | 1.027 | 1.098 |
| 1.100 | fs_hot | 0 | 2 | 235 | 0.731 | 1.069 | 1.069 | 0.935 |
| 1.200 | typ | 0 | 2 | 205 | 0.922 | 1.040 | 1.039 | 1.062 |
| 1.200 | ss_hot | 0 | 2 | 276 | 0.760 | 1.052 | 1.052 | 0.947 |
| 1.200 | ff_cold | 0 | 2 | 157 | 0.989 | 1.037 | 1.037 | 1.072 |
| 1.200 | sf_cold | 0 | 2 | 195 | 0.986 | 1.029 | 1.028 | 1.098 |
| 1.200 | fs_hot | 0 | 2 | 235 | 0.754 | 1.069 | 1.068 | 0.933 |

| Preset, V | Corner | Bit errors | First valid bit | Latency, ns | bias at 200 ns, V | bias at 3 us, V | bias at bit 4, V | nb at 3 us, V |
|---|---|---|---|---|---|---|---|---|
| 0.950 | typ | 0 | 2 | 205 | 0.872 | 1.038 | 1.039 | 1.061 |
| 0.950 | ss_hot | 0 | 2 | 319 | 0.702 | 1.052 | 1.052 | 0.945 |
| 0.950 | ff_cold | 0 | 2 | 147 | 0.933 | 1.037 | 1.037 | 1.069 |
| 0.950 | sf_cold | 0 | 2 | 176 | 0.931 | 1.029 | 1.028 | 1.098 |
| 0.950 | fs_hot | 0 | 2 | 292 | 0.701 | 1.069 | 1.068 | 0.933 |
| 1.100 | typ | 0 | 2 | 204 | 0.903 | 1.041 | 1.038 | 1.059 |
| 1.100 | ss_hot | 0 | 2 | 320 | 0.734 | 1.051 | 1.052 | 0.944 |
| 1.100 | ff_cold | 0 | 2 | 147 | 0.974 | 1.037 | 1.038 | 1.072 |
| 1.100 | sf_cold | 0 | 2 | 175 | 0.971 | 1.028 | 1.027 | 1.098 |
| 1.100 | fs_hot | 0 | 2 | 295 | 0.731 | 1.069 | 1.069 | 0.935 |
| 1.200 | typ | 0 | 2 | 204 | 0.922 | 1.040 | 1.039 | 1.062 |
| 1.200 | ss_hot | 0 | 2 | 319 | 0.760 | 1.052 | 1.052 | 0.947 |
| 1.200 | ff_cold | 0 | 2 | 148 | 0.989 | 1.037 | 1.037 | 1.072 |
| 1.200 | sf_cold | 0 | 2 | 176 | 0.986 | 1.029 | 1.028 | 1.098 |
| 1.200 | fs_hot | 0 | 2 | 293 | 0.754 | 1.069 | 1.068 | 0.933 |

### 3.4 No preset

The start_space and start_mark3 benches of commit 5a7a0a2, whose runs end half a bit after bit 16, were run on the same netlist with the following command, and their printout is reports/attempts/start_space_no_preset.txt.

```sh
signoff sim signoff/askdemod.toml start_space start_mark3 --samples 0 --schematic \
    --corner typ,ss_hot,ff_cold,sf_cold,fs_hot -j 3 --out build/attempts/baseline
```

Their figures are given in the following table.

| Corner | start_space bit errors | start_space first valid bit | start_mark3 bit errors | start_mark3 first valid bit |
|---|---|---|---|---|
| typ | 3 | 8 | 0 | 2 |
| ss_hot | 3 | 8 | 0 | 1 |
| ff_cold | 3 | 8 | 0 | 2 |
| sf_cold | 3 | 8 | 0 | 2 |
| fs_hot | 3 | 8 | 0 | 1 |

## 4 Conclusion

The initial charge does not survive the supply ramp. The forced bias drives the drain of M5 forward into its well, which sits on env, and env is still low. bias falls within the first 50 ns, to between 0.72 V and 0.82 V at ss_hot and fs_hot and to between 0.88 V and 1.00 V at the other corners (bias at 200 ns in section 3.2). The run deck that signoff sim wrote for ss_hot at 1.0 V, run again with ngspice and one more wrdata line for bias and env, shows bias at 0.75 V and env at 0.19 V after 50 ns, and shaper high from about 1 us.

While the space envelope keeps shaper high, M5 charges bias up to the loop's own level on that envelope. At ss_hot and fs_hot bias reaches 0.907 V and 0.926 V by 3 us at every preset, so start_space fails there with 3 bit errors and a first valid bit of 8, as it does without a preset (section 3.4). At typ it passes only from 1.10 V, and start_mark3 and prbs16 pass everywhere. No preset from 0.95 V to 1.20 V passes start_space at all five corners, so this attempt does not meet start_space_errors or start_space_first_valid_bit.

Note that the Design review of askdemod, section 4.1, gives a fall to between 0.81 V and 0.94 V within 0.2 us. These runs read 0.72 V to 1.00 V at 200 ns, and fail start_space at typ too for presets up to 1.05 V.
