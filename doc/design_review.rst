=============================
Design review of askdemod
=============================

1 Cases
=======

The cases below were found by reading the plan and the specification. Each was
then run in the shortest simulation that shows it, where the part exists, and
the table gives the result, the severity, the fix or the reason for none, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The preamplifier has one AZ pin and no defined preamble. If AZ is held
       high through an alternating preamble, a single sample holds the last
       bit's level, so the threshold sits on the mark or space envelope
       instead of between them, and data fails.
     - serious
     - Not built yet. Rule for the preamplifier: the preamble alternates mark
       and space, one capacitor samples a mark and one a space, and the two
       are shared before data, so that the stored level is their mean; the AZ
       waveform and its tolerance against the preamble's bit edges are given
       in its description, and lowmd and the datasheet use the same
       definition.
     - The preamp rows of signoff/pending name this rule; lowmd is not
       written yet.
   * - 2
     - During a space, bias is held only by the charge on M11. At ff, 3.3 V
       and 125 °C the leakage of M9, whose gate sits on the shaper's low
       level of about 0.3 V, discharges bias, at 74 mV/ms at first and
       faster as M3 turns on. With the driver of commit b8c6b04 OUT read a
       false mark after about 220 us of continuous space. With the redrawn
       driver of section 4.2 the droop is slower and shaper stays below the
       driver's upper threshold for the 60 spaces of the case, so the case
       passes, but the drift is not stopped. At the other 125 °C
       combinations the drift stays below 6 mV/ms over 250 us, and prbs64
       (at most six spaces in a row) passes everywhere.
     - serious for a link that idles at space longer than the case; none
       for the specified patterns
     - Mended for the 60 spaces of the case by the redrawn driver, not at
       its cause. A longer M9 slows the drift but does not stop its growth,
       and gating M9 from OUT stops the drift but leaves no M10 length that
       also passes prbs64 at every corner (section 2). The specification
       states no longest space run.
     - tests/test_bench.py::test_idle_space_ff_hot and the idle_space deck
       (7 marks, 60 spaces, 8 data bits).
   * - 3
     - Equation (7) takes the carrier ripple on bias as the capacitive
       divider C_gs3 / (C_gs3 + C_M11), with M5 as a high impedance. On a
       mark M5 carries the loop's current, and shaper follows env through
       M3 (a gain of about 1.65 at 13.56 MHz), so the conductance of M5
       from shaper, the second term of equation (5), carries the ripple.
       At typ, 27 °C on a 2.0 V mark the AC transfer from env to bias is
       0.095 at the carrier, the divider of the tables 0.0041 and the bare
       form of the paper 0.0034, 23 and 28 times low (section 7.3).
     - moderate: M11 sized for a ripple target from equation (7) would be
       far too small
     - The sizer must size M11 from equation (5) in full, which
       tams.size.divider solves with the table values of each device and
       which lies within 9 % of AC at 1, 13.56 and 40 MHz.
     - tests/test_divider.py: test_transfer_against_ac and, on a space
       where M5 is off, test_divider_against_ac_on_a_space pass;
       test_divider_against_ac, test_paper_form_against_ac,
       test_divider_against_ac_with_shaper_held and
       test_paper_form_against_ac_on_a_space are kept as listed misses
       (xfail).
   * - 4
     - On a Q 10 tank's envelope, slower than 100 ns, every space after a
       mark reads as a mark at fs_hot.
     - serious for a tank-fed link
     - None; the customer sets no edge. README section 3 names it.
     - None

2 Runs
======

Case 2 was run with ``designs/askdemod/benches/idle_space.sp`` on the xschem
netlist of commit b8c6b04 at four corners, one ngspice run each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift of bias over the space
     - OUT during the space
   * - ff, 3.3 V, 125 °C
     - -74 mV/ms over the first 20 bits, then faster
     - false mark at bit 61, 54 bits into the space
   * - fs, 3.3 V, 125 °C
     - -5.8 mV/ms
     - low throughout
   * - sf, 3.3 V, 125 °C
     - -1.6 mV/ms
     - low throughout
   * - ss, 3.0 V, 125 °C
     - +0.7 mV/ms
     - low throughout

The deck was run again at ff, 3.3 V and 125 °C on the xschem netlists of
commit 5a7a0a2 and of the redrawn driver (section 4.2), one ngspice run each
with shaper and bias saved. The peak of shaper over the bit before each time
and the mean of bias are given in the following table. The driver's upper
threshold, read as the level of shaper where OUT rises, is 0.93 V to 1.00 V
before and 0.79 V to 0.97 V after.

.. list-table::
   :header-rows: 1

   * - Time into the run
     - shaper, 5a7a0a2
     - bias, 5a7a0a2
     - shaper, redrawn
     - bias, redrawn
   * - 50 us
     - 0.282 V
     - 1.128 V
     - 0.274 V
     - 1.122 V
   * - 200 us
     - 0.338 V
     - 1.115 V
     - 0.317 V
     - 1.111 V
   * - 260 us
     - 0.491 V
     - 1.093 V
     - 0.364 V
     - 1.101 V
   * - 279 us (end of the space)
     - 1.591 V (false mark)
     - 1.030 V
     - 0.401 V
     - 1.095 V

With the redrawn driver the case reads no error and a first valid bit of 2.
The drift still grows over the space, so a longer run of spaces is expected
to fail in the same way.

The attempts at a fix were run with the same deck at ff, 3.3 V and 125 °C,
and with prbs240k on the schematic, and none was adopted.

.. list-table::
   :header-rows: 1

   * - Change to the loop
     - idle_space at ff, 3.3 V, 125 °C
     - prbs240k
   * - M9 as two 0.3/10 devices in series
     - -74 mV/ms, false mark as before
     - not run
   * - M9 0.3/40
     - -17 mV/ms over the first 20 bits, no false mark in 60 bits
     - not run, because the drift still grows as bias falls
   * - M9 gate on OUT, M9 0.3/20, M10 0.3/20
     - +6 mV/ms, shaper low at 0.62 V
     - two errors at ff_cold
   * - M9 gate on OUT, M9 0.3/2, M10 0.3/40
     - -3 mV/ms
     - 20 errors at ff_cold, two at fs, 3.0 V, -40 °C
   * - M9 gate on OUT, M9 0.3/2, M10 0.3/20
     - +1 mV/ms
     - six errors at sf_cold, 14 at ff, 3.3 V, 125 °C
   * - M9 gate on OUT, M9 0.3/2, M10 0.3/10
     - the space is never read at ff, 3.3 V, 125 °C
     - not run

3 Findings of the bench repair
==============================

The findings R12 to R16 of the plan's review of the bench repair are listed
below with the test or run that keeps each fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - No.
     - Finding
     - State
     - Test or run
   * - R12
     - An unclipped first valid bit fails a good cell, because the power-up
       edge of the opening run counts against every bit of that run.
     - Built. tams.link reports the smallest k from 1 to 4 for which the
       judgement with its span and pulse clipping moved to bit k finds no
       error, and keeps the rule of R5 above 4.
     - tests/test_link.py: right_from_bit2 (prints 2), opening_rise (seven
       opening marks with OUT rising at 1.5 us, prints 2), wrong_at_bit4
       (prints 5), and the earlier cases with their new values.
   * - R13
     - The 2-core target was set on the runs of the day, not on the unit.
     - Built. The unit is one prbs240k run at its slowest corner, measured
       with the 2-core wall time of .ci/run, and the whole budget table is
       projected from it.
     - reports/bench_times.md, sections 3 and 4.
   * - R14
     - A common 2 % bound is the wrong convergence yardstick.
     - Built. Counts must be equal, idd_ua and latency_ns within 2 %,
       iin_peak_ua within 5 %, vol_pct and voh_pct within 0.2 % of VDD,
       width_error_pct within 0.5 % of a bit, and the stress figures within
       5 mV (10 mV until the search for a 5 ns step, section 4.3).
     - tams.converge (RULE), tests/test_converge.py, and the convergence
       table in reports/bench_times.md, section 2.
   * - R15
     - The Verilog comparison could not catch a wrong latency.
     - Built. Every edge of the model must lie within a quarter of the
       smaller measured latency (53.6 ns) of the transistor-level prbs240k
       run at typ, and the fixture carries the SHA-256 of sizes.toml
       (section 10.2).
     - ``make verilog``; tests/test_verilog.py, in which a doubled latency,
       a zero latency, an inverted out and a stale fixture each fail.
   * - R16
     - One bench's integration settings went into every deck.
     - Built. Each bench in tams.bench carries its own settings, converged
       against its own reltol 1e-4 reference, whose 1 ns step at 13.56 MHz
       is scaled to 0.333 ns for carrier40m; a bench not converged yet keeps
       ngspice's own tolerances. prbs1m and prbs1m2 converged at the 2.5 ns
       settings of prbs240k, and carrier40m at 1.2 ns (1.6 ns read
       device_voltage_v 9.6 mV low at typ).
     - ``python3 -m tams.converge BENCH``, whose tables are in
       reports/bench_times.md, sections 2.1 and 2.5;
       tests/test_bench.py::test_reference_step_follows_the_carrier.

4 Start-up and device stress
============================

4.1 Start-up from spaces
------------------------

start_mark3 is read correctly from bit 1 or 2 at every corner. start_space
fails at every corner with three bit errors and a first valid bit of 8. With
spaces only, bias settles on the space envelope as if it were a mark (0.885 V
to 0.90 V against 1.02 V to 1.06 V after a mark), so OUT reads bits 1 to 6 as
marks. The first mark at bit 7 sets bias right, and every later bit is read
correctly.

A constant carrier of 2.5 V peak cannot be told from one of 2.8 V peak without
an absolute reference, so only a preset of bias at power-up can pass both
start_space and the opening marks of prbs64 and start_mark3. Three presets
were tried on the xschem netlist of commit 5a7a0a2 with the start_space and
start_mark3 decks and with the first 16 bits of prbs64 (seven marks first),
each with ``signoff sim designs/askdemod/benches/attempts/attempts.toml`` at the
five corners. The preset sources are ideal elements of the study decks in
designs/askdemod/benches/attempts/, not part of the cell. Each attempt is
recorded with its deck, command and figures at every corner in
reports/attempts/, and the results are summarised in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Preset of bias
     - Result (start_space bit errors and first valid bit)
   * - Initial charge only, 0.95 V to 1.20 V on bias at t = 0
       (start_space_initial_charge.md)
     - During the supply ramp bias falls to between 0.72 V and 1.00 V
       within 0.2 us, and to 0.91 V (ss_hot) and 0.93 V (fs_hot) by 3 us
       whatever the preset. start_space passes at ff_cold and sf_cold for
       every preset and at typ from 1.10 V, and fails at ss_hot and fs_hot
       (3, 8) for every preset.
   * - Ideal source through 1 kOhm, held until 3 us, swept from 0.900 V to
       1.200 V in 25 mV steps (start_space_held_preset.md)
     - All three patterns pass from 0.925 V to 1.050 V at typ, 0.950 V to
       1.075 V at ss_hot, 0.925 V to 1.025 V at ff_cold, up to 1.025 V at
       sf_cold and from 1.000 V to 1.100 V at fs_hot. Above the window marks
       read as spaces and the loop never recovers, because bias is only
       corrected while OUT is high. The window common to all corners is
       1.000 V to 1.025 V.
   * - The rectifier's own reference nb (0.94 V to 1.10 V at 3 us over the
       corners), copied by an ideal buffer and held until 3 us
       (start_space_nb_preset.md)
     - start_space passes at typ and ss_hot (0, 2) and fails at ff_cold
       (5, 17), sf_cold (3, 17) and fs_hot (3, 8). start_mark3 and prbs16
       also fail at sf_cold.

A supply-ratio preset cannot serve either: the window needs between 0.303 and
0.311 of VDD at the 3.3 V corners and between 0.317 and 0.342 at the 3.0 V
corners. The common window of 25 mV is narrower than the spread of any
reference that this all-MOS cell can hold over the five corners, so
start_space_errors and start_space_first_valid_bit stay open with their
figures.

4.2 Device stress
-----------------

tams.stress reads the devices that ngspice simulated from its expanded
listing and judges every MOS device after the supply ramp.

4.2.1 Driver of commit 5a7a0a2
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures of prbs240k on the extracted netlist of the earlier driver, from
``signoff sim signoff/askdemod.toml prbs240k --samples 0`` at the settings of
the bench at the time (5 ns step), are given in the following table, beside
those of the 1 ns reference run by tams.converge.

.. list-table::
   :header-rows: 1

   * - Corner
     - forward_bias_v
     - device_voltage_v
     - device_voltage_v, reference
   * - typ
     - 0.045
     - 3.334
     - 3.341
   * - ss_hot
     - 0.034
     - 3.029
     - 3.034
   * - ff_cold
     - 0.056
     - 3.341
     - 3.348
   * - sf_cold
     - 0.063
     - 3.063
     - 3.070
   * - fs_hot
     - 0.036
     - 3.331
     - 3.338

junction_forward_bias is met at every corner. device_voltage is missed at the
three corners whose supply is 3.3 V, the rating of the sg13_hv devices, so
every device across the rails sits at the limit and any excursion past a rail
exceeds it. The devices on IN stay at 3.08 V or less (``|VGB|`` of M1, gate on IN
and well on rect). The excursions are the following.

- The Schmitt inverter's nodes n1 and drv are held by weak devices and are
  kicked past the rails through the gate-drain capacitance of MN1, MN2, MP1
  and MP2 when shaper switches: n1 falls to -88 mV and drv rises to 58 mV
  above VDD in the 1 ns reference on the xschem netlist at ff_cold, which
  gives 3.39 V across MNF and 3.36 V from drv to VSS.
- OUT bumps about 1 mV past a rail at each edge of drv.
- The rectifier's bias device M12 has its gate on VSS and its well on VDD.
  On the extracted netlist the VSS wire at its gate bounces by 1 mV, which
  gives 3.301 V.

The driver was changed in copies of the xschem netlist and run on the 1 ns
reference deck at the five corners (rails_f at typ and ff_cold only). The
attempts are given in the following table, with device_voltage_v in the order
typ, ss_hot, ff_cold, sf_cold, fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Change to the driver
     - device_voltage_v
     - Link
   * - None
     - 3.362, 3.044, 3.388, 3.135, 3.345
     - clean, 3.7 uA to 6.4 uA
   * - Stronger hold of n1: MN2 0.5/0.6, MN1 2/0.6, MNF 0.3/1
     - 3.352, 3.042, 3.376, 3.124, 3.344
     - clean
   * - Inner rails vddi (about 0.13 V below VDD) and vssi (about 0.15 V above
       VSS) from three devices; MP1 and MP3 on vddi, MN1 and MN3 on vssi
     - 3.308, 3.000, 3.344, 3.099, 3.300
     - clean, idd doubled
   * - As above, with MNF's drain on vddi and an NMOS capacitor on n1
     - 3.300 at every 3.3 V corner
     - clean; on the 5 ns deck vddi collapses when OUT charges and
       ff_cold reads 5.24 V
   * - As above, with a weak output inverter (MP3 0.3/6, MN3 0.3/15)
     - 3.300, 3.000, 3.300, 3.047, 3.300, also at ss_hot and sf_cold at
       3.3 V and on the 5 ns deck
     - clean; idd 4.8 uA to 12.1 uA, VOL and VOH 4 % to 6 % inside the rails,
       latency up to 413 ns

The last change met the row on the xschem netlist, but only at the limit:
3.300 V was M12 and the three rail devices, each with its gate on one supply
and its source on the other. It was not drawn.

4.2.2 Redrawn driver
^^^^^^^^^^^^^^^^^^^^

The redrawn driver keeps every gate off the far supply. Two inner rails are
made from a current that flows from VDD to VSS through three devices: MRP
(0.3/1.5, gate on vssi) gives vddi, the diode-connected bleeder MB (0.3/4)
sets the current, and MRN (0.3/2.5, gate on vddi) gives vssi. On the xschem
netlist vddi sits 0.25 V to 0.30 V below VDD and vssi 0.12 V to 0.18 V above
VSS over the corners. The Schmitt inverter is reduced to five devices: MP1
and MP2 (0.3/3) in series from vddi, MN1 (1/0.6) to VSS, and the feedback
device MPF (0.3/0.5) from p1 to VSS with its gate on drv. No node of the
inverter is held by a weak device alone, so the gate-drain kicks that took n1
and drv past the rails are gone with n1. OUT is driven by MP3 (gate on p1)
and MN3 (gate on drv) through the cascodes MP4 (gate on vssi) and MN4 (gate
on vddi), 0.5/0.5 and 0.5/0.6, so no device of the output stage sees a full
supply between two terminals. The rectifier's bias device M12 has its gate on
vssi instead of VSS.

The devices with a gate on vssi and a well on VDD (MP4, MRP and M12) set the
driver's stress at VDD minus the height of vssi. The driver is drawn as a cell
of 18.48 um by 6.94 um. MP3, MP4 and MRP sit in a strip over the rectifier's
vdd band, whose well they share. The well of vddi, which holds MP1, MP2, MPF
and MB, keeps 1.8 um (NW.b1) from it and from the shaper's guard ring, which
moved 0.74 um to the right. The bounding box of askdemod grew from 1530.0 um2
to 1543.7 um2. DRC, LVS (Magic and netgen, and the kit's KLayout deck) and
extraction pass.

The figures below are those of ``signoff run signoff/askdemod.toml`` on the
extracted netlist, before on a fresh clone of commit 5a7a0a2 and after on the
tree of commit 71da82f, each with prbs240k at its own settings (5 ns before,
2.5 ns after, section 4.3). The
device that gives the largest voltage after the redraw is named in the last
column. A second draw of the 40 samples, ``signoff sim signoff/askdemod.toml
prbs240k --seed 20270101``, read 3.157 V to 3.164 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - device_voltage_v, before
     - device_voltage_v, after
     - Device and terminal pair, after
   * - typ
     - 3.334
     - 3.161
     - MP4, ``|VGB|``
   * - ss_hot
     - 3.029
     - 2.969
     - rectifier M1, ``|VGB|`` (gate on IN)
   * - ff_cold
     - 3.341
     - 3.174
     - MP4, ``|VGB|``
   * - sf_cold
     - 3.063
     - 3.024
     - rectifier M1, ``|VGB|``
   * - fs_hot
     - 3.331
     - 3.172
     - rectifier M2, ``|VGD|`` (gate on rect, drain on VDD)
   * - ss_hot at 3.3 V
     - 3.329
     - 3.184
     - rectifier M2, ``|VGD|``
   * - sf_cold at 3.3 V
     - 3.343
     - 3.160
     - MP4, ``|VGB|``
   * - 40 samples at typ
     - 3.331 to 3.336
     - 3.158 to 3.166
     - MP4, ``|VGB|``

The largest figure after the redraw, 3.184 V, is in the rectifier, not in the
driver, and every figure keeps at least 66 mV to the target of 3.25 V.
junction_forward_bias reads at most 0.059 V (ff_cold) at the corners, 0.049 V
at 3.3 V and 0.049 V in the samples. The supply current doubles, because the
inner rails draw a standing current, and the latency falls by 2 % to 10 %, as
the following table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - idd_ua, before
     - idd_ua, after
     - latency_ns, before
     - latency_ns, after
   * - typ
     - 4.42
     - 9.05
     - 237.3
     - 229.3
   * - ss_hot
     - 2.58
     - 5.14
     - 374.8
     - 367.0
   * - ff_cold
     - 6.25
     - 12.72
     - 183.2
     - 165.5
   * - sf_cold
     - 4.35
     - 9.49
     - 213.4
     - 202.9
   * - fs_hot
     - 3.68
     - 6.93
     - 339.3
     - 327.6
   * - ss_hot at 3.3 V
     - 3.28
     - 6.36
     - 338.4
     - 329.3
   * - sf_cold at 3.3 V
     - 5.68
     - 11.82
     - 196.5
     - 188.4

Every other row stays met at every corner and in the 40 samples: no bit
error, VOL at most 0.023 % and VOH at least 99.996 % of VDD, width error at
most 4.3 % of a bit, first valid bit 2, and start_mark3 read from bit 2.

Several drawings of the rails were run on the xschem netlist before this one
and rejected. A tap of M12's gate on a split M8 started slowly and forward
biased junctions by up to 0.33 V. The six-device Schmitt inverter on the
inner rails let the crowbar current of MNF collapse vddi and disturbed nb by
0.1 V through vssi. Rails of four devices with bleeders from the outer rails
had a second stable state with the driver off. A longer MP1 kicked p1 past the
rails again. A capacitor between vddi and vssi coupled the sag of vddi into
vssi, which raised M12 to 3.33 V. Rails made stiffer with MRP 0.3/1 stopped
ngspice with a time step too small at the rectifier's node rect.

4.3 Bench settings after the redraw
-----------------------------------

With the redrawn driver, prbs240k at its earlier settings (5 ns step, xmu 0.3,
chgtol 5e-13, trtol 1) no longer converged on device_voltage_v at sf_cold and
fs_hot (12 mV from the reference, against 10 mV allowed), and three of the
40 samples stopped with a time step too small at shaper, where the Schmitt
inverter switches. With a 2.5 ns step and the other settings kept, the bench
converged at all five corners and every sample ran to the end. The runs and
their cost are given in reports/bench_times.md, section 2.1.

A later search for a 5 ns step found none that agrees with the reference
(reports/bench_times.md, section 5). Runs at 5 ns stop with a time step too
small at the node that the extraction puts between M5 and a 17 ohm piece of
shaper, which has no capacitor of its own, shortly before OUT falls after a
mark-to-space edge, at nominal corners as well as in samples. device_voltage_v
is set by a narrow peak at the trough of rect after each space-to-mark edge,
and every bit edge is a breakpoint, so the time points fall at the same offset
from that peak after every edge and a coarse step misreads it alike each time.
The pass rule now holds the stress figures within 5 mV. Under it the committed
settings miss at fs_hot, sf_cold and ss_hot at 3.3 V, and on width_error_pct at
sf_cold at 3.3 V, which stays listed as a miss. Every figure still meets its
limit.

5 Findings of the plan's review
===============================

The findings R1 to R11 of the review of the plan are listed below, one row
each, with the test or run that keeps each fixed and whether it exists yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 20 48

   * - No.
     - Finding
     - State
     - Test or run
   * - R1
     - The device tables had no temperature axis.
     - Built. tams lut sweeps -40 °C, 27 °C and 125 °C inside each
       corner's one model load, and a lookup outside the grid is an error.
       The sizer holds every target at the five locked corners of
       signoff/askdemod.limits.toml, each with its process, temperature
       and envelope levels (section 8).
     - tests/test_lut.py: test_off_grid_points_against_a_direct_simulation
       (typ 27 °C and ss 125 °C), test_point_outside_the_grid_is_an_error,
       test_out_of_grid_lookup_in_a_built_table_fails,
       test_built_tables_cover_every_locked_corner and
       test_one_process_a_length_and_temperature_gives_the_same_tables
       (temperatures changed in one process against one load each), and
       tests/test_size_spec.py: test_envelope_corners_are_the_locked_corners
       and test_missing_envelope_corner_fails.
   * - R2
     - The negative half-wave on IN could overstress devices and forward-bias
       junctions unseen.
     - Built. prbs240k prints forward_bias_v and device_voltage_v from
       tams.stress at every corner. junction_forward_bias and
       device_voltage are met, also at 3.3 V and in the 40 samples (section
       4.2.2).
     - tests/test_stress.py (values just past and just under 0.3 V and
       3.3 V, the largest of two in both orders, a node not saved, a garbled
       listing, a damaged raw file), and
       tests/test_bench.py::test_input_device_voltage_matches_meas (``|VGS|`` of
       M1 measured by ngspice in the same run).
   * - R3
     - The corners ran above the 3.3 V rating of the sg13_hv devices.
     - Built. The 3.3 V corners run at 3.3 V.
     - The device_voltage row at every corner and device_voltage_3v3, both
       met (section 4.2.2).
   * - R4
     - The start-up row was met by the power-up state.
     - Built. The start_space and start_mark3 benches are run at every
       corner. start_mark3 is met; start_space is open (section 4.1).
     - The rows start_space_errors, start_space_first_valid_bit,
       start_mark3_errors and start_mark3_first_valid_bit, on the locked
       patterns tests/fixtures/start_space.txt and start_mark3.txt.
   * - R5
     - The width and first-valid-bit figures counted the power-up edge and
       the open last pulse.
     - Built. Both count from bit 4, and a pulse open at bit 4 or at the end
       is clipped there.
     - tests/test_link.py: test_late_first_rise_passes,
       test_short_pulse_after_bit_4_fails, test_pulse_open_at_end and
       test_slow_bit_4_edge_is_no_short_pulse.
   * - R6
     - The beta_swap fault had nothing to swap.
     - Built. tams.size.askdemod reads the effective strengths
       2 I / (VGS - VTH)^2 of M3 and M4 from the tables at their own bias on
       a mark, and equation4 takes them in the order (M3, M4) for both the
       M4-to-M3 ratio of a target hysteresis and the equation (4)
       prediction. The sizer's call of it is the line that the fault's
       patch exchanges (section 7).
     - tests/test_equation4.py::test_equation4_against_the_sweep at two size
       sets (M3 nine times stronger than M4, and the reverse) against the
       shaper sweep deck, with a tolerance of 40 mV against half-changes of
       142 mV and 130 mV from the exchange, and the fault beta_swap of
       signoff/askdemod.toml, which signoff lists as caught.
   * - R7
     - CI ran over 60 minutes.
     - Built for the benches that exist.
     - reports/bench_times.md (the unit and the convergence of its step) and
       reports/ci_budget.md (every deck at its slowest corner and a measured
       two-core CI run).
   * - R8
     - W was total width in xschem but per finger in Magic's generator.
     - Built. sizes.toml holds total W, the layout script divides it by ng,
       and the footprint table of ``make footprints`` is keyed by total W.
     - tests/test_netlists.py::test_sizes holds the netlists to sizes.toml,
       and signoff's lvs compares the extracted sizes.
       tests/test_footprints.py::test_four_fingers_keep_total_width
       draws the rectifier's M1 (W 20 um in sizes.toml) with ng = 4 through
       common.tcl's device procedure, and Magic's extraction holds four
       fingers of 5 um, 20 um in all, within 1 %.
   * - R9
     - The area estimate's error was wider than the margin to the area
       limit.
     - Built. tams.area runs each cell's own layout script with the
       footprints of ``make footprints`` in place of the generator, so the
       guard ring, the input device's well and the routing channels come
       from the script. The sizer holds the estimate below 4000 um2 less
       1 %, the error that tests/test_area.py allows, and draws its three
       best candidates in Magic. All three drawn boxes equalled their
       estimates, and the smallest, 1543.73 um2, was kept
       (reports/askdemod_sizing.md, section 3).
     - ``tams size askdemod --spec specs/askdemod.toml --objective area``
       and ``make size-check`` in every CI run; the stretch row
       area_estimate_error of ``signoff run signoff/askdemod.toml``
       (bench estimate, 0 % at every corner); tests/test_area.py (every
       cell within 1 % at two sizings, a size outside the footprint grid,
       missing and garbled tables, and a netlist that does not hold the
       devices of sizes.toml).
   * - R10
     - Storing every model output made the tables gigabytes.
     - Built. The tables store id, gm, gds, gmb, cgg, cgs, cgd, vth and vdss
       in single precision, 456 MB for both devices at five corners
       (reports/lut_times.md).
     - tests/test_lut.py: test_built_tables_are_single_precision_and_below_500_mb,
       test_small_tables_hold_single_precision_values_on_the_grid and
       test_table_in_double_precision_is_an_error.
   * - R11
     - The M3 fault edited only sizes.toml.
     - Built, and the fault is caught. make writes sizes.toml into the
       xschem properties, the netlists and the layout, and the faulted copy
       passes drc, lvs and pex, so nothing before the row fails. prbs240k
       still decodes every bit, because the self-sampled loop moves bias for
       the weaker M3, so the fault is judged on the shaper's hysteresis
       (section 9).
     - tests/test_netlists.py::test_sizes,
       tests/test_layout.py::test_no_size_typed and the [[fault]]
       m3_cut_to_m4_width of signoff/askdemod.toml, which fails
       spec:shaper_hysteresis_max in every
       ``signoff run signoff/askdemod.toml``.

6 Findings of the review of the driver repair
=============================================

The findings of the review of the driver repair that this work has built are
listed below with the rows and runs that keep them fixed.

.. list-table::
   :header-rows: 1
   :widths: 6 26 20 48

   * - No.
     - Finding
     - State
     - Test or run
   * - R17
     - The worst device stress was simulated in every CI run and never
       judged: device_voltage was judged at the five locked corners only,
       and not in the runs at 3.3 V or in the 40 samples.
     - Built. The locked rows device_voltage_3v3 and
       junction_forward_bias_3v3 (ss_hot and sf_cold at 3.3 V) and
       device_voltage_mc and junction_forward_bias_mc (40 samples) are
       judged on the runs that CI already made. All four are met with the
       redrawn driver (section 4.2.2).
     - The four rows and device_voltage in every ``signoff run
       signoff/askdemod.toml``. A whole run leaves 47 prbs240k run folders
       (five corners, ss_hot and sf_cold at 3.3 V, 40 samples at typ), on a
       fresh clone of commit 5a7a0a2 before the rows and with them after, so
       the rows added no run.
   * - R18
     - tams.link had no data for a latency above half a bit, because the
       decks stopped half a bit after the last bit.
     - Built. Every deck that tams.bench writes stops one and a half bits
       after the last bit, as the lock's header states. Records of prbs64 at
       1.2 Mb/s that end at the deck's own stop time are decided right with
       a latency of 0.6 and 1.1 bit, and one of 1.6 bit fails with "data
       ends at 5.45833e-05 s, before N T + latency". prbs1m2 prints every
       figure at typ, ss_hot and ff_cold (reports/bench_times.md, section
       2.5).
     - tests/test_bench.py::test_deck_runs_one_and_a_half_bits_past_the_last_bit
       and test_stop_time_by_hand, for every bench; tests/test_link_rate.py
       on the records of tests/cases/link_rate/.

7 Shaper equations
==================

The shaper's thresholds are solved from equations (1) to (4) with the table
currents of every device at its own bias (reports/askdemod_shaper.md, "Shaper
thresholds of askdemod"). The runs below were made at commit dde2980.

7.1 Thresholds
--------------

On a 1.75 V mark, V_SPH, bias and V_L from the tables lie within 15 mV of the
shaper sweep deck at every locked corner, and V_L within 5 mV to 14 mV
(tests/test_equation4.py::test_low_threshold_at_every_locked_corner). On
each corner's own mark envelope V_L lies 65 mV (ff_cold) to 106 mV (ss_hot)
above the space envelope, out of an envelope step of about 200 mV.

7.2 Equation (4)
----------------

Equation (4) with the effective strengths of the tables reads 17.1 mV and
7.9 mV below the sweep for M3 nine times stronger than M4 and the reverse,
against half-changes of 141.6 mV and 129.6 mV when the two strengths are
exchanged. The square-law ratio sqrt(β4/β3) differs from the table ratio by
up to 35 % at the locked corners, so the sizer uses only the table ratio.
V_L of equation (2) is where M3 cuts off. With bias held, shaper crosses
half its high level within 50 mV of the mark, so the decision is made near
the sampled mark level and ΔV is the step that discharges shaper fully.

7.3 Carrier ripple on bias
--------------------------

On a 2.0 V mark at typ, 27 °C the AC transfer from env to bias is 0.638,
0.0953 and 0.0316 at 1, 13.56 and 40 MHz. The capacitive divider of
equation (7) reads 0.00412 at 13.56 MHz and its bare form 0.00336, because
M5 conducts on a mark and carries the ripple of shaper onto bias (case 3).
Equation (5) solved with the table values of every device reads 0.613,
0.0869 and 0.0309 (tests/test_divider.py::test_transfer_against_ac). On a
1.55 V space with bias held at 1.02 V, where M5 and M9 are off, the
capacitive divider of the tables reads 0.00345 against 0.00372 from AC with
shaper held, 7 % low (test_divider_against_ac_on_a_space), and the bare form
C_gs3 / (C_gs3 + C_M11) 0.00108, 71 % low, because M3 is below threshold and
its gate-bulk part couples most.

8 Area-minimised sizing
=======================

``tams size askdemod --spec specs/askdemod.toml --objective area`` sizes
the shaper and its loop for the smallest drawn box at the five locked
corners (reports/askdemod_sizing.md). The runs below were made on the
working tree that became commit 84bf1fc.

8.1 Targets that the equations miss
-----------------------------------

Equations (1) to (4) place V_L between the envelope levels, but five
sizings that met the targets of their time failed a bench, each in a way
that the equations cannot show. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 28 60

   * - Box (um2)
     - Failed at
     - Cause and fix
   * - 1372.5
     - ss_hot and fs_hot, 33 bit errors each, extracted netlist
     - The loop discharged bias at 0.48 V/us to 0.69 V/us, so bias
       followed the envelope down on the first space (1.015 V to 0.878 V
       while env fell 197 mV in about 0.5 us) and shaper never fell. The
       sizer now holds the current of M9 over C(bias) below a slew target.
   * - 1540.0
     - typ (14) and ff_cold (34), schematic
     - OUT fell for 21 ns at rising edges, because shaper carried 0.42 V of
       carrier ripple. The gain from env to shaper at 13.56 MHz, from
       equation (5) with the table values, was 1.98 to 2.35. The sizer now
       holds it below a target.
   * - 1455.8
     - sf_cold (22) and fs_hot (4), schematic; ff_cold stopped with a
       time step too small at rect
     - The same glitches at a gain of 1.66 to 2.04.
   * - 1522.45
     - the idle_space case at ff, 125 °C and 3.3 V (53 errors); every
       signoff row met, also in the 40 samples
     - With M9 at 9.75 um, shaper sat 0.23 V above vss on the long space
       and bias drooped through M9 until shaper rose. M9 is now fixed at
       20 um.
   * - 1529.85
     - fs_hot (2), schematic
     - A slew of 0.248 V/us, inside the target of 0.25 V/us of its time.

The slew and shaper ripple targets are now set at the values of the
hand-sized shaper, which passes every corner and the idle_space case
(0.23 V/us and 1.76), the margin of V_L above the space envelope was
raised from 50 mV to 60 mV, and the hand-sized shaper is a member of the
first generation. With them no smaller box meets every target in 1476
evaluations, so the sizer keeps the hand sizes (1543.73 um2). The
1522.45 um2 sizing with M9 at 20 um misses only the slew target, by 0.2 %,
and was not run. The two targets stand in for the failures through
first-order models, so a sizing is signed off only by the benches.

8.2 Cross-checks
----------------

The conductance into bias and the current of M3 at rest on a mark, from
which the settling time and the supply target are computed, and the
ripple gain to shaper are held against ngspice at typ on the schematic
netlist (tests/test_search.py): 4.77 uS against 5.91 uS, 0.915 uA against
0.997 uA and 1.61 against 1.81, within 25 %, 10 % and 15 %.

8.3 The fault m3_cut_to_m4_width
--------------------------------

With M3 at the width of M4 the faulted copy passes drc and lvs, and
prbs240k decodes every bit at the five corners with the latency up to
476 ns at ss_hot, against 367 ns for the sized cell. The self-sampled loop
moves bias until the weaker M3 balances it again, so the threshold follows
M3. The fault was then judged on bit_errors_240k and was not caught. It is
now judged on the shaper's hysteresis and caught (section 9).

9 Shaper thresholds after extraction
====================================

signoff runs the shaper sweep deck as the bench shaper_thresholds on the
extracted askdemod_shaper at the five locked corners, each from the mark
envelope simulated for the extracted askdemod at that corner, and the rows
shaper_hysteresis_min and shaper_hysteresis_max hold ΔV to the window of
specs/askdemod.toml (reports/askdemod_shaper.md, section 6). The runs below
were made at commit ec7c281.

.. list-table::
   :header-rows: 1

   * - Corner
     - ΔV (mV)
     - ΔV with M3 at M4's width (mV)
   * - typ
     - 91.3
     - 225.0
   * - ss_hot
     - 73.1
     - 227.6
   * - ff_cold
     - 120.8
     - 251.0
   * - sf_cold
     - 83.1
     - 191.7
   * - fs_hot
     - 111.0
     - 290.8

The findings of the review of the sizer repair that this work answers are
listed below. The parts that belong to the sizer are open until it is
repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 26 20 48

   * - No.
     - Finding
     - State
     - Test or run
   * - R23
     - The catch of m3_cut_to_m4_width held only for the sizing of its
       time, and a finger of M3 could fall under the generator's 0.15 um.
     - In part. The patch gives M3 the width and finger count of M4, and
       the fault fails spec:shaper_hysteresis_max at all five corners,
       after drc, lvs and pex pass on the copy. Equation (4) puts the
       faulted ΔV above 150 mV plus its 40 mV tolerance at four corners for
       today's sizes. The sizer does not yet hold that bound for a
       candidate.
     - tests/test_thresholds.py: test_patch_gives_m3_the_width_and_fingers_of_m4,
       test_patch_keeps_every_finger_drawable and
       test_faulted_hysteresis_clears_the_window (equation (4) at every
       locked corner, and against the sweep of the faulted shaper at typ);
       the [[fault]] m3_cut_to_m4_width, which signoff lists as caught.
   * - R24
     - The envelope levels of a follower at the current of M15 read
       0.1 V to 0.15 V high.
     - In part. The bench reads the mark level that
       designs/askdemod/benches/envelope_levels.sh simulated on the
       extracted askdemod, recorded with the SHA-256 of sizes.toml, and
       never an equation's level. The sizer still reads the schematic
       levels of specs/askdemod.toml, 17 mV to 24 mV above the extracted
       ones, and has no rectifier equations yet.
     - tests/test_thresholds.py: test_levels_belong_to_the_committed_sizes,
       test_levels_are_simulated_on_the_extracted_cell_at_every_locked_corner
       and test_extracted_hysteresis_against_the_schematic (ΔV at typ
       within 10 mV of the sweep on the schematic netlist, 0.9 mV apart).
   * - R25
     - Confirmation verdicts could outlive the settings and drawings they
       were made on.
     - In part, the bench step only. The step was settled before the
       confirmed sizer runs: no 5 ns setting agreed with the reference, so
       prbs240k keeps the 2.5 ns step on which confirmation will run
       (section 4.3). The hashes of sizes.toml and of each deck with its
       settings on every record and report, their check in size-check and
       make datasheet, and the run again of a stopped run at the fine
       reference come with the confirmed sizer.
     - reports/bench_times.md, section 5;
       tests/test_converge.py::test_device_voltage_invented_by_the_step_is_caught
       and test_committed_prbs240k_settings_against_the_reference (xfail).
       The size-check on a copy with prbs240k's step changed and a deck made
       to stop are not written yet.

10 Views and layout faults
==========================

10.1 LEF abstract
-----------------

``make lef`` loads the built top cell in Magic, gives in, out, vdd and vss
their direction and use, and writes build/lef/askdemod.lef. Every pin carries
the metal of its own net and the rest of the metal is obstruction. The macro
is 83.400 um by 18.510 um, 1543.734 um2, which equals the bounding box that
``make layout`` writes to build/layout/askdemod.area and the figure
askdemod.area_um2 of signoff's lvs (1543.734). The pins equal the ports of the
schematic netlist with their directions and those of the Verilog model
(tests/test_lef.py). signoff's lef check (size, pins, metal covered) and its
rebuilt check of lef/askdemod.lef pass.

10.2 Verilog model
------------------

verilog/askdemod.v delays in by the rising and falling latencies of the
transistor-level prbs240k run at typ, and holds out at x for three bits after
power-up and whenever the supply pins are wrong. ``make verilog`` compares it
with tests/cases/verilog/prbs240k_typ.txt, the decoded bits and OUT crossings
of that run, written by ``python3 -m tams.edges`` from the run of
``signoff sim signoff/askdemod.toml prbs240k --corner typ --samples 0`` at
commit 5e5b2eb. The measured latencies and the result of the comparison by
``make verilog`` at commit 4c3c7b1 are given in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Rising latency, median of 13 edges (198.9 ns to 214.4 ns)
     - 214.4 ns
   * - Falling latency, median of 14 edges (229.3 ns to 233.1 ns)
     - 229.4 ns
   * - Edge limit, a quarter of the smaller latency
     - 53.6 ns
   * - Bits 4 to 64 equal to the run
     - 61 of 61
   * - Edges paired in order and direction
     - 27 of 27
   * - Worst edge error, at the rise into bit 63
     - +15.4 ns

The width error limit of a quarter of a bit would let a doubled or a zero
latency through (finding R15). Under the quarter-latency limit a doubled
latency misses every edge by about 225 ns and a zero latency misses all 27,
an inverted out fails every bit, and a fixture whose SHA-256 differs from that
of the committed sizes.toml fails before any run (tests/test_verilog.py).

10.3 Guard-ring rule
--------------------

rules/guard_ring.py requires every gate of askdemod_shaper, in every placement
under the top cell, to lie inside the hole of one ring of n-tap (Activ outside
pSD) that lies wholly in N-well, with a closed Metal1 loop over it joined by
contacts. The net of that Metal1, followed up the metal stack, must reach a
vdd label and no label of another net. On the built askdemod it finds the ring
from (49.140, 0.620) to (82.780, 17.890) um around the 7 gates of the shaper,
with 292 contacts. tests/test_guard_ring.py holds it to small GDS cases: a gap
of one database unit in the Activ, the Metal1 or the N-well of the ring, a
gate outside it or one database unit across its inner edge, a ring labelled
vss, one that reaches both vdd and vss, one with no label, and a missing or
garbled GDS each fail.

10.4 Planted faults
-------------------

Each fault below is a patch of a layout script, built by ``make layout`` in
signoff's copy of the project. The failures below are those of ``signoff run
signoff/askdemod.toml`` at commit 4c3c7b1, run by ``.ci/run`` on a fresh clone
(reports/ci_budget.md, section 10).

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Fault
     - Patch
     - What fails
   * - envelope_open
     - The Metal2 wire of env in the top cell loses its vertical run, so its
       two halves end 0.6 um apart.
     - lvs:askdemod: 17 nets in the layout against 16, env of the layout
       reaches only the shaper's devices and an unnamed net holds the
       rectifier's, so the schematic's env is unmatched.
   * - bias_shaper_short
     - A Via2 where the shaper output on Metal3 crosses the bias trunk on
       Metal2.
     - lvs:askdemod_shaper: 5 nets in the layout against 6, port shaper
       also holds 2 NMOS gates, 1 NMOS source or drain and 2 PMOS gates,
       and the schematic's bias is unmatched.
   * - guard_ring_removed
     - The call of guard_ring in the shaper's script is left out.
     - ``make guard-ring``: "guard ring: no closed n-tap ring around the
       devices of askdemod_shaper". The faulted copy still passes lvs.
