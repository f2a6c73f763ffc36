Design review
=============

The plan was reviewed before design work, and a second set of cases was worked through it
later. Every finding is listed with the fix taken and the run that covers it. Runs named here
are benches of ``signoff/ibias.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - ss_cold, 10 us ramp, code 63. The VBN time constant left out the array gates and the
       R and C corners, so power-up took 1.0 to 1.65 ms.
     - serious
     - R*(C_MIM + C_gates) budgeted at 80 us at tt and 120 us at ss_cold, with the card TC
       of res_xhigh_po restored.
     - settle at every corner (t_ramp_us)
   * - R2
     - A range switch at code 63 moves 441 units, whose channel charge kicks VBN and the
       output by about 30%.
     - serious
     - The kick is budgeted to clear on the filter. Benches hold every code for four time
       constants (500 us) before measuring it.
     - settle (t_range_us, both directions), function
   * - R3
     - ngspice drops the res_xhigh_po body TC, so a design made flat in ngspice reads about
       1100 ppm/C with the card's TC.
     - serious
     - Command benches restore the body TC through its length at every temperature and
       print the unrestored figure as a note.
     - tests/test_xhigh.py (1.43 current ratio from -40 to 105 C), tc
   * - R4
     - ngspice leaves every res_xhigh_po body noiseless, and the noise split used the
       wrong thermal factor and flicker exponent.
     - serious
     - The noise bench adds a 4kT/R generator with no DC beside every body, inside its
       subcircuit. The budget is about 30 pA/rtHz.
     - tests/test_xhigh.py (4kTR within 5%), noise
   * - R5
     - A start-up bench that divides by its own final current reads a dead loop as 100%,
       and a settle bench counts an output stuck at 0 as settled.
     - serious
     - startup compares each loop with an operating point found apart. Settling fails when
       the final value is more than 7% from its target.
     - startup, the fault ``kick_cut``, tests of ``settling_time``
   * - R6
     - .noise at a dead operating point reads near 0 pA, i(VDD) is negative for a draw, and
       a unit slip can meet a lone maximum.
     - serious
     - Every bench checks that its circuit is alive before it reports. iq is the current
       drawn from VDD. Measurement code is tested with flipped signs and scale errors.
     - tests/, every bench's alive check
   * - R7
     - ff_hot, low range, code 1. Off cascodes at VGS = 0 leak 50 to 100 nA into IOUT.
     - serious
     - Off leakage into IOUT is budgeted at 20 nA at ff_hot with a 1.6 V sink, and the
       cascodes are sized for it.
     - function at ff_hot (low-range code 1 is probed)
   * - R8
     - Linearity from cold operating points would take 8,400 CPU-s.
     - serious
     - lin runs one DC sweep per range, trim searches run inside one ngspice process, and
       faults aim at short benches.
     - per-bench CPU time in doc/design_notes.md
   * - R9
     - ss_cold untrimmed at -18% leaves no trim step to spare.
     - minor
     - The untrimmed budget is -16.5% to +18%.
     - fs (untrimmed_err_pct) at every corner
   * - R10
     - A trim bench pinned at 27 C prints corner figures taken at neither corner's
       temperature.
     - minor
     - The trim bench runs at each corner's own temperature.
     - trim at ss_cold and ff_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - res_xhigh_po and res_high_po have separate implants, so their ratio can move where
       no corner moves it, and the trimmed TC tilts.
     - serious
     - Still open. The kit's corners move both sheets by the same fraction, so no signoff
       corner shows it. The crossing with the two sheets at opposite limits is listed in
       signoff/pending until it is run.
     - pending row ``crossing-resistor-ratio``
   * - 2
     - Only leaves are drawn, so a core layout with swapped kicks or a short on ISUM would
       pass every leaf check.
     - serious
     - The core is not drawn yet. When it is, ibias_core is listed as one drawn block with
       its own DRC, LVS and extraction, and tc runs on its extracted netlist.
     - pending row ``layout-core``
   * - 3
     - line swept only sink and supply, so slow process was never seen at 105 C.
     - serious
     - line runs the sink and supply grid at -40, 27 and 105 C in every corner and reports
       each temperature's spread.
     - line
   * - 4
     - Off units load VBN with their full gate capacitance, so low-range power-up at code 1
       is slower than the high-range case.
     - serious
     - settle ramps the supply in the high range at code 63 and in the low range at code 1,
       and both figures are judged.
     - settle (t_ramp_us, both ranges)
