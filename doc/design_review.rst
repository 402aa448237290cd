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
       level of about 0.2 V, discharges bias at 74 mV/ms at first and faster
       as M3 turns on. After about 220 us of continuous space, OUT reads a
       false mark. At the other 125 °C combinations the drift stays below
       6 mV/ms over 250 us, and prbs64 (at most six spaces in a row) passes
       everywhere.
     - serious for a link that idles at space; none for the specified
       patterns
     - Still open, after the attempts listed in section 2. A longer M9
       slows the drift but does not stop its growth, and gating M9 from OUT
       stops the drift but leaves no M10 length that also passes prbs64 at
       every corner. The specification states no longest space run.
     - tests/test_bench.py::test_idle_space_ff_hot (xfail), the
       idle_space deck (7 marks, 60 spaces, 8 data bits), and the row
       miss:idle_space_ff_hot in signoff/pending.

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
       10 mV.
     - tams.converge (RULE), tests/test_converge.py, and the convergence
       table in reports/bench_times.md, section 2.
   * - R15
     - The Verilog comparison could not catch a wrong latency.
     - Not built yet: the behavioural Verilog model comes with the views.
     - None yet.
   * - R16
     - One bench's integration settings went into every deck.
     - Built. Each bench in tams.bench carries its own settings, converged
       against its own 1 ns, reltol 1e-4 reference; a bench not converged
       yet keeps ngspice's own tolerances.
     - ``python3 -m tams.converge prbs240k``, whose table is in
       reports/bench_times.md, section 2.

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
start_space and the opening marks of prbs64 and start_mark3. The attempts
below were run on the xschem netlist with the start_space and start_mark3
decks, and with the first 16 bits of prbs64 (seven marks first). The preset
sources are ideal elements of the study decks, not part of the cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Preset of bias
     - Result (bit errors and first valid bit)
   * - Initial charge only, 0.95 V to 1.2 V on M11 at t = 0
     - During the supply ramp the drain of M5 is forward biased into its
       well (env is still low), and bias falls to between 0.81 V and 0.94 V
       within 0.2 us. start_space still fails at ss_hot and fs_hot for
       every preset.
   * - Ideal source through 1 kOhm, held until 3 us, swept from 0.90 V to
       1.20 V
     - start_space passes from 0.95 V up at typ, ss_hot and ff_cold, from
       0.90 V at sf_cold and from 0.975 V at fs_hot. Every pattern fails
       above 1.05 V at typ, 1.075 V at ss_hot, 1.025 V at ff_cold and
       sf_cold, and 1.10 V at fs_hot, where marks read as spaces and the loop
       never recovers, because bias is only corrected while OUT is high. The
       window common to all corners is 0.975 V to 1.025 V.
   * - The rectifier's own reference nb (0.99 V to 1.14 V over the corners),
       copied by an ideal buffer and held until 3 us
     - start_space fails at ff_cold, sf_cold and fs_hot, and start_mark3 at
       ff_cold and sf_cold. At typ the latency of start_space grew to 2.4 us,
       so the run ended before its last decision and could not be judged.
       Only ss_hot passes both.

A supply-ratio preset cannot serve either: the window needs between 0.296 and
0.311 of VDD at the 3.3 V corners and between 0.317 and 0.342 at the 3.0 V
corners. The common window of 50 mV is narrower than the spread of any
reference that this all-MOS cell can hold over the five corners, so
start_space_errors and start_space_first_valid_bit stay open with their
figures.

4.2 Device stress
-----------------

tams.stress reads the devices that ngspice simulated from its expanded
listing and judges every MOS device after the supply ramp. The figures of
prbs240k on the extracted netlist, from ``signoff sim signoff/askdemod.toml
prbs240k --samples 0`` at the converged settings of the bench, are given in
the following table, beside those of the 1 ns reference run by tams.converge.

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

The last change meets the row on the xschem netlist, but only at the limit:
3.300 V is M12 and the three rail devices, each with its gate on one supply
and its source on the other, and the gates of MP1 and MP2 keep only 4 mV to
their wells when shaper bottoms out at sf_cold at 3.3 V. It was not drawn, so
it has not been run on the extracted netlist, where the 1 mV supply bounce
seen at M12 would exceed the limit again unless those gates move to the
inner rails. device_voltage stays open until the redrawn driver is signed
off.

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
     - In part. tams lut sweeps -40 °C, 27 °C and 125 °C inside each
       corner's one model load, and a lookup outside the grid is an error.
       The sizer that reads the five locked corners is not written yet.
     - tests/test_lut.py: test_off_grid_points_against_a_direct_simulation
       (typ 27 °C and ss 125 °C), test_point_outside_the_grid_is_an_error,
       test_out_of_grid_lookup_in_a_built_table_fails,
       test_built_tables_cover_every_locked_corner and
       test_one_process_a_length_and_temperature_gives_the_same_tables
       (temperatures changed in one process against one load each). The
       test of the sizer's corner list against the locked table comes with
       the sizer.
   * - R2
     - The negative half-wave on IN could overstress devices and forward-bias
       junctions unseen.
     - Built. prbs240k prints forward_bias_v and device_voltage_v from
       tams.stress at every corner. junction_forward_bias is met;
       device_voltage is open (section 4.2).
     - tests/test_stress.py (values just past and just under 0.3 V and
       3.3 V, the largest of two in both orders, a node not saved, a garbled
       listing, a damaged raw file), and
       tests/test_bench.py::test_input_device_voltage_matches_meas (``|VGS|`` of
       M1 measured by ngspice in the same run).
   * - R3
     - The corners ran above the 3.3 V rating of the sg13_hv devices.
     - Built. The 3.3 V corners run at 3.3 V.
     - The device_voltage row at every corner, open (section 4.2).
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
     - Not built yet: the equation (4) function comes with the shaper
       equations.
     - None yet. Planned: tests/test_equation4.py against an ngspice sweep
       of the shaper, and the fault beta_swap.
   * - R7
     - CI ran over 60 minutes.
     - Built for the benches that exist.
     - reports/bench_times.md (the unit and the convergence of its step) and
       reports/ci_budget.md (every deck at its slowest corner and a measured
       two-core CI run).
   * - R8
     - W was total width in xschem but per finger in Magic's generator.
     - In part. sizes.toml holds total W, and the layout script divides it
       by ng.
     - tests/test_netlists.py::test_sizes holds the netlists to sizes.toml,
       and signoff's lvs compares the extracted sizes. The test that draws
       one device with ng = 4 and holds its extracted width to 1 % is not
       written yet.
   * - R9
     - The area estimate's error was wider than the margin to the area
       limit.
     - Not built yet: the estimate comes with the footprints and the sizer.
     - None yet. Planned: the stretch row area_estimate_error.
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
     - In part. make writes sizes.toml into the xschem properties, the
       netlists and the layout.
     - tests/test_netlists.py::test_sizes and
       tests/test_layout.py::test_no_size_typed. The fault
       m3_cut_to_m4_width is not planted yet.
