# Device table times

## 1 Runs

`tams lut sg13_hv_nmos sg13_hv_pmos` was timed on the default grid (src/tams/data/lut_grid.toml) at commit 88c6847, three times in one shell script, one run after another on two cores of an otherwise quiet 8-core machine. Each run was `/usr/bin/time taskset -c 0,1 tams lut sg13_hv_nmos sg13_hv_pmos ARGUMENTS --jobs 2 --out FOLDER`. The grid holds 67 values of vgs, 18 of vds, 6 of vbs, 10 of l, 5 of w and 3 temperatures, 1,085,400 points a device and corner. The CPU column is the sum over the ngspice processes that tams prints, and the last column is the largest resident set of the whole run (tams with its children), as GNU time gives it.

| Run | Arguments | Processes | Wall, s | CPU, s | Largest set, MB |
|---|---|---|---|---|---|
| both devices, five corners | `--corners typ,ss,ff,sf,fs` | 5 | 156.2 | 261.4 | 198 |
| both devices, one corner | `--corners typ` | 1 | 51.0 | 50.1 | 182 |
| both devices, five corners, one process a length and temperature | `--corners typ,ss,ff,sf,fs --split length` | 150 | 131.7 | 257.1 | 189 |

The largest ngspice process of the default run held 41 MB (`make luts`, same commit), well below the 4 GB that tams.ngspice sets as its address-space limit. The ten tables take 390.8 MB (390,786,368 bytes), below the 500 MB of the plan.

## 2 Comparison

The runs give the following ratios of the default layout, one process a corner, to one process a length and temperature.

| Figure | Ratio |
|---|---|
| wall time | 1.19 |
| CPU time | 1.02 |

Loading the corner's model section costs about 0.2 s of a 50 s corner, so one load a corner saves nothing measurable against 30 loads a corner. The split run is quicker on two cores because its 150 short jobs keep both cores busy to the end, while five corner jobs leave one core idle for the last corner, about 50 s. The plan's layout is kept, because it was asked for and its CPU time is the same. In CI the tables cost about 156 s of wall time on two cores.
