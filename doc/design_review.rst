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
     - tests of ``supply_draw_ua``, ``noise_pa``, ``code_errors_pct``, ``spread_pct`` and the
       settle windows, every bench's alive check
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
     - The untrimmed budget is -16.5% to +18%, later corrected to -16% and +27% (code
       00000 corrects up to +29.1%).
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
     - The kit's corners move both sheets by the same fraction, so no signoff corner shows
       it. ``make crossings`` scales the xhigh sheet against res_high_po to opposite kit
       limits, where the first core read 656 and 585 ppm/C. The PTAT output is now the
       pair's delta-VGS across a res_high_po, through a follower, and reads 190.7 and
       269.6 ppm/C there.
     - ``make crossings`` (doc/crossings.md), tc and fs at tt_xhigh_low and tt_xhigh_high
   * - 2
     - Only leaves are drawn, so a core layout with swapped kicks or a short on ISUM would
       pass every leaf check.
     - serious
     - The core is drawn as one block by layout/ibias_core.tcl and listed in
       signoff/ibias.toml with its layout, so every bench simulates its extraction.
       signoff/ibias_core.toml checks its DRC and LVS and runs tc_core on it alone.
     - signoff/ibias_core.toml; the fault ``trim_unit_strap``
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

Review of the first whole circuit
---------------------------------

The first whole circuit was measured bench by bench at tt and ss_cold, with waveforms of the
start-up and the supply ramp, a supply sweep of each generator, per-block mismatch runs and a
comparison of the linearity sweep with the sum of the bit currents.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - ss_cold, 10 us ramp. The nonlinear-CTAT kick watched KN, which it pulled low
       itself, so it let go at about 5% of the loop current and IREF stayed at zero
       until about 150 us.
     - serious
     - Each loop has its own kick, judged on the loop's SENSE node, which no kick drives.
       SENSE gates a copy of the loop's degenerated branch against two plain units, so the
       kick lets go near 65% of the loop's own current at every corner and supply.
     - startup at every corner and at the crossings; the fault ``kick_cut``
   * - F2
     - tt, -40 C, 1.62 to 1.98 V. Full scale moved 4.6%, mostly from the nonlinear-CTAT
       loop pfet running at a VSD far from its diode's.
     - serious
     - Every matched mirror device has a low-Vt device with the same gate stacked on its
       drain, which holds its VDS between about 0.1 and 0.6 V at any supply. Each
       generator's own output now moves at most 0.8 %/V at -40 and 105 C.
     - line at every corner; ``make generators`` outside CI, whose rows supply_ptat,
       supply_ctat_lin and supply_ctat_nl hold each generator's supply sweep to 1.5 %/V at
       -40 and 105 C at tt, ss_cold and ff_hot on the extracted core (design notes, Supply
       sensitivity of each generator)
   * - F3
     - ss_cold, settle. The unrestored note run was held to the window of the trimmed
       target and stopped the bench.
     - serious
     - The note run is judged against its own operating point, found by a separate
       unrestored DC run at the same corner and trim code.
     - settle at every corner
   * - F4
     - tt, untrimmed IREF over mismatch, sigma/mean about 5.3%, most of it in the linear
       CTAT's output formed as a difference of large mirrored currents.
     - serious
     - The linear CTAT copies I(R2) directly: a node Q takes a matched copy of the sink
       and of MP17, so a diode at Q carries I(R2) and four units copy it into ISUM. The PTAT
       and nonlinear-CTAT loop devices grew to 8/8 and 16/16. sigma/mean is 1.67% at tt on
       the extracted core (CI run) and 2.13% on the schematic, whose draws differ; the
       nonlinear CTAT alone is over its 1.2% share.
     - spread_mismatch; ``make trim-mismatch`` (doc/trim_mismatch.md)
   * - F5
     - lin spent 16,500 CPU-s in 60 runs.
     - serious
     - lin takes, per range, every bit off, each bit alone and every bit on, builds all 64
       codes and fails when the all-on point is more than 0.01 LSB from the sum. The full
       sweep stays as ``make lin-sweep``.
     - lin at every corner and sample; its CPU time in the design notes
   * - F6
     - lin at ff_hot and ss_cold. The alive check held an untrimmed, unrestored sweep to
       the trimmed window, and the res_xhigh_po bodies of the VBN and VBC filters ran to
       false points of up to 1e286 V.
     - serious
     - The loops are held to their unrestored laws and the untrimmed full scale at 27 C to
       the untrimmed budget. Small pw2nd diodes clamp VBN and VBC.
     - lin at every corner and sample
   * - F7
     - ff_hot, noise 42.1 pA/rtHz against 40.
     - serious
     - DAC units of W = 5 um and L = 13 um (65 um2), the VBN filter resistor shortened so
       that R*C stays in budget with the larger gate load, and the VBC filter doubled.
     - noise at every corner

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The first run with the core drawn. Faults patched schematics that no simulation
       read, nodesets named nodes of the flat extraction that no longer existed, and the
       loop breaks named leaf subcircuits.
     - serious
     - A core fault patches the schematic and the layout script together. The kick gates,
       kicks and sense nodes are nets of the core's top cell, labelled in the layout.
       Every bench fails on a probe or nodeset node that its netlist lacks.
     - the faults at every corner on the extracted core; loops and startup on the
       extraction; tests/test_alive.py and tests/test_spice.py
   * - G2
     - tt, 27 C, 1.62 against 1.98 V. A release set by an absolute pull-up sat above 100%
       of the loop current at the high supply, so the kick never let go.
     - serious
     - The release comes from a ratioed replica of each loop. startup fails a loop above
       110% or a kick still on at its probe.
     - startup at every corner, both supply ends and the crossings
   * - G3
     - Passives against transistors. ss devices with low resistors read about +27%
       untrimmed, at the edge of the trim's reach.
     - serious
     - The crossings are run outside CI and recorded, with the yield over mismatch. The trim
       takes ISUM into 68 units and gives 53 + code units out, and its copy into the pfet
       diode has 33 units, so every crossing trims to codes 2 to 28, with a step to spare.
     - ``make crossings`` (doc/crossings.md), ``make trim-mismatch``, ``make crossing-yield``
   * - G4
     - CI time with faults, two extractions and the model bench.
     - minor
     - CPU seconds of each bench are recorded from the CI run. The command benches solve
       with KLU, and the trim search runs once per corner and sample. With the follower drawn,
       no operating point converges without gmin stepping, so every deck of operating points
       skips Newton's plain first try (noopiter, itl2 = 20). The CI run of 45b8b30 took 30.2
       minutes and 11,823 CPU-s; the run of d4765e2 took 22.9 minutes and 8,878 CPU-s.
     - per-bench CPU times in the design notes
