=============
Device tables
=============

1 Tables
========

The sizer reads the kit's 3.3 V devices, sg13_hv_nmos and sg13_hv_pmos, from
tables of their DC operating points instead of a square law. Each table holds
one device at one process corner, swept over bias, width, length and
temperature. A second kind of table holds the gate capacitance of a device
whose source, drain and bulk are shorted, as M11 is used. Both are built from
the kit's PSP models by batch ngspice and written to build/luts/, which is
never committed. The commands are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - Result
   * - ``tams lut sg13_hv_nmos sg13_hv_pmos --corners typ,ss,ff,sf,fs``
     - build/luts/DEVICE.CORNER.npz, one a device and corner
   * - ``tams moscap sg13_hv_pmos --vgs=-3.3:3.3``
     - build/luts/DEVICE.moscap.CORNER.npz
   * - ``tams lookup DEVICE --corner C --temp T --vgs V --vds V --vbs V --w W --l L``
     - one operating point, printed; with ``--moscap`` the gate capacitance
   * - ``make luts``
     - both table kinds at the five corners, as CI builds them

Every corner runs in one ngspice process, with one thread, which loads the
corner's section of cornerMOShv.lib once (typ is mos_tt) and holds one
instance of each device for every length and width of the grid. The
temperature is changed between analyses inside the process. The processes run
side by side (``--jobs``, by default one a core).

2 Conventions
=============

Voltages are polarity-normalised, so a p-channel device is read with the signs
of an n-channel one. A p-channel device at VGS = -1.2 V, VDS = -0.8 V and
VBS = +0.3 V is looked up at vgs = 1.2, vds = 0.8 and vbs = -0.3, and its id,
gm, vth and vdss come out positive. The stored quantities are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Quantity
     - Unit
     - Definition
   * - id
     - A
     - channel current (PSP's ids); junction and gate leakage are left out
   * - gm, gds, gmb
     - S
     - small-signal conductances of the channel current
   * - cgg, cgs, cgd
     - F
     - gate capacitances, including the overlap capacitances cgsol and cgdol
       that PSP reports apart
   * - vth, vdss
     - V
     - threshold and saturation voltage
   * - gm_id, ft, gm_gds
     - 1/V, Hz, 1
     - derived at lookup: gm/id, gm/(2 pi cgg) and gm/gds

Widths are in um. A lookup takes the total width w and the finger count ng,
as sizes.toml gives them, reads the table at the width of one finger, w/ng,
and scales id, the conductances and the capacitances by ng. The tables are
swept with ng = 1, so the finger layout's drain and source areas are not in
them.

3 Grid
======

The default grid, src/tams/data/lut_grid.toml, is given below. A grid file of
the same form can be given with ``--grid``.

.. list-table::
   :header-rows: 1
   :widths: 12 58 10 20

   * - Axis
     - Values
     - Count
     - Unit
   * - vgs
     - 0 to 3.3 in steps of 0.05
     - 67
     - V
   * - vds
     - 0 to 0.6 in steps of 0.1, then 0.8 to 3.3 in steps of 0.25
     - 18
     - V
   * - vbs
     - -1.8, -1.5, -1.2, -0.8, -0.5, -0.25, 0
     - 7
     - V
   * - l
     - 0.45, 0.5, 0.6, 0.8, 1.2, 2, 3, 5, 10, 20
     - 10
     - um
   * - w (one finger)
     - 0.3, 0.6, 1.2, 3, 10
     - 5
     - um
   * - temp
     - -40, 27, 125
     - 3
     - °C

Voltages beyond the 3.3 V rating of the devices, a negative vds, a positive
vbs and a length below the device's shortest are refused when the grid is
read. The five locked corners of signoff/askdemod.limits.toml lie on the
temperature axis, and their supplies inside the voltage axes.

4 Interpolation
===============

A lookup interpolates between the 64 grid points around it, one axis after
another, and never extrapolates. A point outside the grid raises an error
that names the axis, the value and the grid's range. Along vgs, vbs, l and
temperature, id, gm, gds, gmb and cgg are interpolated on their logarithm
wherever both neighbours are positive, in log l along l, so that
subthreshold currents and power laws in l come out right. Everything else is
interpolated linearly. The quantities that scale with width are taken per um
of width and interpolated linearly in 1/w, and every quantity is linear in
vds, because the triode current is.

5 Accuracy
==========

The tables were held against direct operating-point simulations in which id
is the drain source's current and gm a central difference over 4 mV of gate
voltage, so neither comes from the model's own outputs. The figures below
were printed by ``python3 -m pytest tests/test_lut.py -k score -s`` at commit
ba289a2, on 100 points drawn with a fixed seed over vgs 0.6 V to 3.3 V, vds
0.05 V to 3.3 V, vbs -1.8 V to 0 V, w 0.3 um to 10 um and l 0.5 um to 20 um,
counting the points at 1 uA or more.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 18 20 18

   * - Corner
     - Quantity
     - Points
     - Median error
     - 95th percentile
     - Largest
   * - typ, 27 °C
     - id
     - 77
     - 0.25 %
     - 1.85 %
     - 9.80 %
   * - typ, 27 °C
     - gm
     - 77
     - 0.29 %
     - 1.73 %
     - 8.00 %
   * - ss, 125 °C
     - id
     - 75
     - 0.23 %
     - 1.63 %
     - 5.33 %
   * - ss, 125 °C
     - gm
     - 75
     - 0.21 %
     - 1.85 %
     - 4.26 %

The points more than 0.6 V above threshold hold within 2.6 % at both corners.
The largest error, at both corners, is an n-channel device 0.3 V above
threshold with w = 1.64 um and l = 0.66 um. The n-channel model changes its
current per um of width sharply where W L is near 1.2 um2 (at w = 2 um for
l = 0.6 um and at w = 1.2 um for l = 1 um), and no fixed width grid follows
that bend at every length. It tells most just above threshold, and
tests/test_lut.py keeps that point as test_lut_width_bend, an expected
failure listed in signoff/pending. tests/test_lut.py also holds two fixed off-grid points at typ 27 °C and ss 125 °C
to 2 % (strong inversion) and 6 % (just above threshold). Below 1 uA the
drain's junction leakage, which the tables leave out, can exceed the channel
current.

6 MOS capacitor tables
======================

``tams moscap`` sweeps the gate of six shorted devices of one finger (W by L
of 10 by 10, 10 by 2, 2 by 10, 10 by 0.5, 0.5 by 10 and 3 by 3 um) at each
corner and temperature, and splits their gate capacitance cgg, with overlap,
by weighted least squares into three parts:

.. math::

   C = C_A W L + C_W \, 2 W + C_L \, 2 \, n_g L

C_A is the part per um2 of gate, C_W the part per um of the gate edges facing
source and drain, and C_L the part per um of the edges over the field. The two
edge kinds hold different charge, so they are fitted apart rather than as one
part per um of perimeter. The table stores the relative misfit of every point
to the six shapes, and ``tams moscap`` prints the largest of each corner. In
``make luts`` at commit 2fd9cdf these were 1.70 % to 3.02 % over the five
corners, all of them at -40 °C and at normalised gate voltages from 0.6 V to
0.7 V, just above threshold.

``make luts`` sweeps the gate from -3.3 V to 3.3 V. M11 has its gate on bias
and its well on vss, so it works in accumulation at a normalised gate voltage
of about -1 V, below the 0 V to 3.3 V range of the first tables.

The table was held against the current of an AC simulation of the same
shorted device at 1 kHz, divided by 2 pi f and the amplitude. The figures
below were printed by ``python3 -m pytest tests/test_moscap.py -k ac_simulation
-s`` at commit 2fd9cdf.

.. list-table::
   :header-rows: 1
   :widths: 30 20 16 16 18

   * - Device
     - Corner and bias
     - Table
     - AC
     - Difference
   * - M11, 20 by 10 um, two fingers
     - typ, 27 °C, -1.2 V (commit dde2980)
     - 744.49 fF
     - 743.66 fF
     - +0.111 %
   * - M11, 20 by 10 um, two fingers
     - typ, 27 °C, 2.3 V
     - 892.97 fF
     - 892.77 fF
     - +0.022 %
   * - M11, 20 by 10 um, two fingers
     - ss, 125 °C, 2.3 V
     - 855.74 fF
     - 855.55 fF
     - +0.022 %
   * - 3.3 by 0.7 um, one finger
     - typ, 27 °C, 0.75 V
     - 9.26 fF
     - 9.24 fF
     - +0.169 %

The last point lies just above threshold, where the fit is weakest. C_A at 2.3 V is 4.43 fF/um2 at typ 27 °C, 0.89
times eps_ox/tox of the p-channel model card (tox 6.945 nm).

7 Files and errors
==================

A table file is a NumPy archive of single-precision values with its axes and
a header that names the device, the corner, the table format and the tams
version. It is written under a temporary name and moved into place once
complete, and a corner's old table is removed before its run starts, so a
failed run leaves no table. The following inputs stop a command with one
error line and a non-zero exit.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Input
     - Message names
   * - unknown device or corner (nokit in the tests)
     - the name and the known ones
   * - grid or ``--vgs`` range beyond the 3.3 V rating
     - the axis and the rating
   * - garbled grid file
     - the key and what is wrong
   * - failed ngspice run
     - the deck, ngspice's error line and the log
   * - missing, truncated or damaged table
     - the file, and make luts
   * - table of another format or tams version
     - both versions, and make luts
   * - lookup outside the grid
     - the axis, the value and the range

The ten tables of ``make luts`` take 455.9 MB. At commit 2fd9cdf each of its
five ngspice processes held at most 41 MB, against the 4 GB address-space
limit that tams sets on every ngspice process. The times of ``tams lut`` are
given in reports/lut_times.md.
