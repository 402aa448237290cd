# Area estimate of askdemod

## 1 Estimate

tams.area gives the bounding box of each askdemod cell from the device sizes of designs/askdemod/sizes.toml without running Magic. It runs the cell's own layout script (designs/askdemod/layout/CELL.tcl with common.tcl) in a plain Tcl interpreter, in which Magic's commands only keep boxes. The device procedure places a footprint from src/tams/data/footprints.csv instead of calling the kit's generator, and every other procedure, spacing, tap, guard ring, well and routing channel comes from the scripts unchanged. A change of a script therefore changes the estimate with it, and a script that calls a Magic command or paints a layer the estimate does not know stops it with an error.

The GDS box can be larger than Magic's own box, because the kit's GDS output draws ThickGateOx 0.27 um around every HV Activ (at least 0.86 um wide). The estimate adds it around every device's Activ and every tap, so its boxes are those that klayout reads from the GDS. The top cell places the estimated subcells at the anchors that the estimate of each subcell gives, as make layout does with the anchor files.

`make footprints` (src/tams/footprints.tcl) draws sg13_hv_nmos and sg13_hv_pmos through common.tcl's device procedure over the grid below and records the box, the Activ box, the contact pitch and the gate contact offset of each device relative to the centre of its Activ. Only -gate top is stored, and the generator checks that -gate bottom is its mirror image.

| Parameter | Grid points |
|---|---|
| total W (um) | 0.3, 0.4, 0.5, 0.6, 0.8, 1, 1.2, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40 |
| L (um) | 0.45 (nmos) or 0.4 (pmos), 0.5, 0.6, 0.8, 1, 1.5, 2, 2.5, 3, 4, 5, 6, 8, 10, 12, 15, 20 |
| ng | 1, 2, 4, with each finger at least 0.3 um wide |
| m | 1 |

Between grid points the footprint is interpolated bilinearly in total W and L. A size outside the grid, another ng or m > 1 stops the estimate with an error that names the cell and device. The table holds 1836 devices in 182 kB, and the generator runs in about 26 s.

## 2 Calibration on the drawn cells

The table below compares the estimate with the boxes of the GDS in build/gds, made by `make layout` from the same scripts and sizes.toml (every GDS is newer than every layout script and sizes.toml). It was made with `python3 -m tams.area designs/askdemod/sizes.toml --drawn build/gds` at commit dde2980.

| Cell | Estimated W x H (um) | Estimated area (um2) | Drawn W x H (um) | Drawn area (um2) | Error (%) |
|---|---|---|---|---|---|
| askdemod_rectifier | 45.660 x 16.160 | 737.87 | 45.660 x 16.160 | 737.87 | 0.00 |
| askdemod_shaper | 34.880 x 18.510 | 645.63 | 34.880 x 18.510 | 645.63 | 0.00 |
| askdemod_driver | 18.480 x 7.210 | 133.24 | 18.480 x 7.210 | 133.24 | 0.00 |
| askdemod | 83.400 x 18.510 | 1543.73 | 83.400 x 18.510 | 1543.73 | 0.00 |

The boxes agree to the 5 nm grid, including the driver's origin at (-8.40, -0.27) um, where ThickGateOx of its substrate tie forms the lower edge.

## 3 Second sizing

The scripts were also drawn in Magic at a second sizing, with ten devices changed and most of them between grid points (M1 30/6 um with ng 4, M13 17/3 um, M14 24/12 um, M12 L 14 um, M11 30/7 um with ng 4, M3 3/0.8 um, M5 L 0.8 um, M10 L 15 um, MN1 W 2 um, MP1 L 2.2 um). The table below was made by `python3 -m pytest -q -s tests/test_area.py -k other_sizing`, which draws the cells from a copy of the scripts in a temporary folder, at the same commit.

| Cell | Estimated W x H (um) | Estimated area (um2) | Drawn W x H (um) | Drawn area (um2) | Error (%) |
|---|---|---|---|---|---|
| askdemod_rectifier | 60.420 x 17.300 | 1045.27 | 60.420 x 17.300 | 1045.27 | 0.00 |
| askdemod_shaper | 43.940 x 16.010 | 703.48 | 43.940 x 16.010 | 703.48 | 0.00 |
| askdemod_driver | 17.680 x 7.290 | 128.89 | 17.680 x 7.290 | 128.89 | 0.00 |
| askdemod | 104.840 x 20.090 | 2106.24 | 104.840 x 20.090 | 2106.24 | 0.00 |

The footprints are linear in W and L between grid points, so interpolation adds no error. Eight devices drawn off the grid differ from their interpolated footprints by less than 0.1 nm (`python3 -m pytest -q -s tests/test_footprints.py -k interpolation`).

## 4 Finger width

W in sizes.toml is the total width, and common.tcl divides it by ng for the generator. The rectifier's M1 (W 20 um, L 5 um, ng 2 in sizes.toml) was drawn with ng 4 through the device procedure and extracted with ext2spice. Magic wrote four devices of w = 5 um sharing one gate, 20 um in total, equal to the W of sizes.toml (`python3 -m pytest -q -s tests/test_footprints.py -k four_fingers`). No device of sizes.toml has ng 4.

## 5 Limits

tests/test_area.py holds the estimate within 1 % of the drawn area of every cell at both sizings. The estimate follows the scripts, so an error can only come from the footprint table, the ThickGateOx rule above or a Magic command whose box the Tcl stubs model differently from Magic. The stubs model box, paint, load, select, getcell and the anchor files, and stop at any other Magic command. The estimate needs Python's tkinter module for the Tcl interpreter.
