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
