# Device table times

## 1 Runs

`tams lut sg13_hv_nmos sg13_hv_pmos` was timed on the default grid (src/tams/data/lut_grid.toml) at commit ba289a2, three times in one shell script, one run after another on two cores of an otherwise quiet 8-core machine. Each run was `/usr/bin/time taskset -c 0,1 tams lut sg13_hv_nmos sg13_hv_pmos ARGUMENTS --jobs 2 --out FOLDER`. The grid holds 67 values of vgs, 18 of vds, 7 of vbs, 10 of l, 5 of w and 3 temperatures, 1,266,300 points a device and corner. The CPU column is the sum over the ngspice processes that tams prints, and the last column is the largest resident set of the whole run (tams with its children), as GNU time gives it.

| Run | Arguments | Processes | Wall, s | CPU, s | Largest set, MB |
|---|---|---|---|---|---|
| both devices, five corners | `--corners typ,ss,ff,sf,fs` | 5 | 189.0 | 308.5 | 337 |
| both devices, one corner | `--corners typ` | 1 | 59.9 | 58.8 | 196 |
| both devices, five corners, one process a length and temperature | `--corners typ,ss,ff,sf,fs --split length` | 150 | 161.7 | 314.7 | 202 |

Most of the largest set is tams itself, which holds the tables of the corners in progress. The largest ngspice process is printed by `make luts` and is given in doc/device_tables.rst, section 7. tams.ngspice limits every ngspice process to 4 GB of address space. The ten tables take 455.9 MB (455,910,448 bytes), below the 500 MB of the plan.

## 2 Comparison

The runs give the following ratios of the default layout, one process a corner, to one process a length and temperature.

| Figure | Ratio |
|---|---|
| wall time | 1.17 |
| CPU time | 0.98 |

Loading a corner's model section takes about 0.2 s against about 60 s of sweeps, so one load a corner saves 2 % of CPU time against 30 loads a corner. The split run is still quicker on two cores, because its 150 short jobs keep both cores busy to the end, while five corner jobs leave one core idle for the last corner, about 60 s. The plan's layout is kept, because it was asked for and saves CPU time. In CI the tables take about 190 s of wall time on two cores.
