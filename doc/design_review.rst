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
       and nonlinear-CTAT loop devices grew to 8/8 and 16/16. spread_mismatch reads
       1.29% at tt on the extracted core (CI run of commit daa5fd6), where the CI run of
       d4765e2 read 1.34%.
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
       diode has 39 units, so every crossing trims to codes 2 to 27, with a step to spare.
     - ``make crossings`` (doc/crossings.md), ``make trim-mismatch``, ``make crossing-yield``
   * - G4
     - CI time with faults, two extractions and the model bench.
     - minor
     - CPU seconds of each bench are recorded from the CI run. The command benches solve
       with KLU, and the trim search runs once per corner and sample. With the follower drawn,
       no operating point converges without gmin stepping, so every deck of operating points
       skips Newton's plain first try (noopiter, itl2 = 20). The CI run of 45b8b30 took 30.2
       minutes and 11,823 CPU-s and the run of d4765e2 22.9 minutes and 8,878 CPU-s. With
       every bench trimming on its own, the run of daa5fd6 took 24.5 minutes and 9,399 CPU-s.
     - per-bench CPU times in the design notes

Review of the release
---------------------

The signed-off release was read again against its runs, and the sheet crossing was run again
on its extracted core. Nothing was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - tt devices, 1.8 V, xhigh x1.35 against res_high_po. The crossing restored the body TC
       with tc1 at 2000 ohm/sq instead of its own 2300. With tc1 at 2300 the extracted core
       read 341.6 ppm/C, because the nonlinear CTAT's exponent was ln(8)*RD/RN with RD on
       res_xhigh_po and RN on res_high_po.
     - serious
     - A crossing names its xhigh sheet and the benches restore tc1 there. RD is 60 um of
       res_high_po and carries one unit of the linear CTAT's Q diode beside the loop current,
       so the exponent falls as VSG/T on one sheet and the nonlinear CTAT falls convex. c is
       1/4, R3 77.2 um and the trim's mirror copy 39 units. The twelve sheet crossings read
       4.8 to 17.9 ppm/C.
     - ``make crossings`` with six sheet crossings at tt, ss and ff devices each
       (doc/crossings.md, commit a219f05); tests/test_xhigh.py (tc1 against the sheet)
   * - V2
     - The model row could not fail on the physics: its trim and unit gains were closing
       ratios of the judged deck, and every fit temperature was judged. 5% on a trim
       constant left err_pct at 0.086%.
     - serious
     - Every parameter comes from a block run with ideal drive, the whole circuit is judged at
       six temperatures that the fit does not use, and a fitted mirror gain is used only
       within 1% of its design value. The model fault is a trim mirror drawn with one unit
       too many, which the trim hides from every other row and the model misses.
     - model at every corner; the fault trim_mirror_unit_added; tests/test_model.py (5% on
       each block figure and design constant, on the recorded tt run; 5% more of the
       nonlinear CTAT, now 15% of ISUM, reads 0.99% and stays as a listed miss)
   * - V3
     - The noise model read VBN's noise from the whole-circuit run it was held against, and
       both noise runs stood at 27 C at every corner.
     - serious
     - VBN's noise comes from a block run of the trimmed core into the DAC bias with the array
       as its load, at the corner's own temperature, where the whole circuit's .noise also
       runs.
     - row model_noise (within 10% at every corner) in signoff/ibias.toml
   * - V4
     - Seven benches read one trim run through a log cache in build/shared_runs, so most of
       a corner's figures came from another bench's run or an earlier command.
     - serious
     - The cache and its tests are gone. Every bench runs its own trim search in its own run
       folder. Each command bench writes its user and system seconds, and each plain deck
       those of its ngspice process, into its run folder. The CI run of daa5fd6 took
       24.5 minutes and 9,399 CPU-s.
     - the CI run, with doc/bench_time.py over its run folders (design notes, Bench time)
   * - V5
     - worst_error, spread_pct, the iq and noise conversions and the settle windows gated
       locked rows and no test imported them.
     - serious
     - They are functions of benches/measure.py that the benches call, with known answers,
       both orders, flipped signs, scale errors and garbled input in tests/test_measure.py.
     - tests/test_measure.py; function, line, iq, noise and settle printed the same figures
       before and after the move (tt, schematic)
   * - V6
     - The R3 fault claimed equal resistance at 14.3 um of res_xhigh_po, 18.9% above the
       schematic's R3.
     - minor
     - The fault draws the length of equal resistance, 10.57 um against the 77.2 um of
       res_high_po now drawn, and says what it is.
     - the fault ptat_r3_xhigh: tc at tt reads 1481 ppm/C under it (extracted core)
   * - V7
     - ``make generators`` stopped on the start-up's ports, and its tables predated the
       PTAT follower.
     - minor
     - A command bench of benches/records.toml that reads each generator's own output into a
       held node, with rows at 1.5 %/V at -40 and 105 C.
     - ``make generators`` (design notes, Supply sensitivity of each generator)
   * - V8
     - Documents claimed more than was run: the curves' commit, a mismatch figure with no
       run, records without a commit, a 0.73% trim bound that is 0.94% at code 0, "flat to
       second order", size comments off by 2x, a doubled IREF wire load, silently dropped
       typical values, and tests that needed /opt/pdk and git.
     - minor
     - Each is corrected from a run or removed. The records' generators write the commit,
       the Monte Carlo gives the standard error of its largest systematic bit, the trim bound
       is given per code, the IREF route keeps one 20 fF load at the top level, the
       characteristics table keeps every typical value, the tests take the kit from
       PDK_ROOT, and .ci/run installs git.
     - the documents; tests/test_records.py, tests/test_characteristics.py
   * - V10
     - The 3 ppm/C shift and the 4.8 to 17.9 ppm/C TC with the sheets apart were stated
       without their condition: the crossings keep res_high_po at its nominal sheet.
     - minor
     - Each statement names that condition.
     - the documents
