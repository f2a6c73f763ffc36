# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from
ngspice runs of the schematic netlists at the corner named, with the res_xhigh_po body TC
restored from its model card unless an entry says otherwise.

## Reference core

- **No room for a follower-copied VSG.** The first linear-CTAT plan copied the pfet diode's
  VSG onto its resistor through matched followers. A 4/1 pfet diode needs about 1.05 V at
  ss_cold and an nfet about 0.54 V, which leaves nothing of a 1.62 V supply. R2 therefore sits
  directly across the diode MP17, and a Widlar sink at node A feeds both, so I(R2) is
  I(MNB) - I(MP17). The difference is formed at a second node Q (see the mismatch entry below).
- **MP17 starved.** With 3 Widlar units into node A, R2 took all the current and MP17 sat at
  0.64 V VSG, so the output went negative. The sink must stay above VSG17/R2 at -40 C, where
  the Widlar current is lowest and I(R2) highest. Four 8/8 units now sink about 1.0 uA there
  against about 0.85 uA in R2. MP17 cannot turn off, because its VSG falls with its current,
  but the CTAT slope would flatten at the cold end if the sink fell further.
- **Scaled devices did not mirror units.** A W = 16 um pfet meant to carry eight times a
  W = 2 um unit carried 4.7 times, because the kit bins by width. Every ratio is now made of
  repeated unit instances.
- **Nonlinear CTAT latched high and was too sensitive.** The first cell raised the loop's own
  diode on the xhigh resistor RD, so RD carried two devices' current inside the loop. At
  105 C an operating point with 184 uA appeared, and 5% on RD moved the tt TC from 35 to
  118 ppm/C. The shifted diode MNC now has its own branch outside the loop. The loop is a
  plain beta multiplier, and 5% on RD moves the TC by under 1 ppm/C.
- **Loop margin.** A weak-inversion beta multiplier has a positive return ratio of about
  1/(1 + ln K). The nonlinear-CTAT loop at K = 5/3 gave 0.66 and the Widlar loop at K = 4
  gave 0.42, against a limit of 0.5 (6 dB). Both loops now use K = 8 (0.33).
- **Start-up did not let go at ff and -40 C.** The sense diodes were 1/4 nfets, whose gates
  sat too low to pull S down against the pull-up, so S stayed at 0.54 V and the kicks kept
  feeding the loops (ISUM 50% high). The sense diodes are now 0.5/8 nfets, whose gates sit
  near 0.7 V, and S falls below 20 mV at every corner.

- **Nonlinear CTAT lost in mismatch.** Its difference current rested on a gate offset of
  about 6 mV (0.17*n*VT), so a couple of mV of threshold mismatch among its four matched
  devices wiped it out. In fixed-seed sample 4 at tt it fell to nearly zero, ISUM dropped
  35% and the trim search could not reach full scale (9 of 20 samples failed the fs bench).
  The same small difference, mirrored out eight times, made the reference path add about
  30 pA/rtHz to the output at 100 kHz (44.2 pA/rtHz in all at tt). The cell now raises the
  gate of MN18 by I1*RD, about 40 mV (0.8*n*VT), with 5:4 units against MN19, 8/8 and 16/16
  devices where an offset moves I3, and the difference enters ISUM at unit gain. tc over 20
  mismatch samples at tt is now at most 174.5 ppm/C (sample 4) and the output noise at tt is
  34.1 pA/rtHz (tc and noise benches, schematic).
- **Nonlinear-CTAT start-up at ss_cold.** The redesigned loop runs on 0.09 uA at -40 C with
  16/16 pfets. Once the kick lets go it charges its gates slowly, and 100 us after a 10 us
  ramp it carries 5.0% of its intended current (81.5% after a 1 ms ramp, startup bench,
  ss_cold). The kick must hold until the loop is near its operating point. This is open.

- **Every generator followed the supply.** With the redesigned nonlinear CTAT the full scale
  moved 4.7% over the sink and supply grid at -40 C (tt), 5.3% at ss_cold and 4.2% at
  ff_hot (line bench). Each loop pfet ran at VSD = VDD - 0.5 V against its diode's VSG, and
  each Widlar nfet's drain sat on KICK, one VSG below VDD. The nonlinear-CTAT loop current
  rose 10.7 %/V at -40 C and the cell's exponent multiplied that by 2.8 (+50 %/V of its own
  output). The old linear CTAT fell 25 %/V, because the drain of its sink sat on node A, which
  follows VDD, and its output was a small difference. The two slopes cancelled only near 105 C. Every mirror
  in the three cells is now a self-cascode: a low-Vt device (pfet_01v8_lvt or nfet_01v8_lvt)
  with the same gate sits on the drain of each matched unit and holds that unit's VDS between
  0.1 and 0.6 V whatever the supply. The lower Vt of the cascode sets the unit's VDS, so no
  bias line is needed. At ss, -40 C and 1.62 V every matched unit keeps at least 0.1 V of VDS
  and the lowest cascode VDS is 0.28 V (MCN2 of the linear CTAT). Each generator's own output
  now moves less than 0.8 %/V at tt, ss and ff (table below), and the line bench reads at
  most 0.30% at tt, 0.30% at ss_cold and 0.31% at ff_hot.
- **Linear CTAT lost in mismatch.** Its output was seven Widlar units sourced through the
  loop pfets minus a copy of the diode MP17 through 1 um pfets and an nfet mirror, about
  2.3 uA minus 1.55 uA at 27 C. The two 2.3 uA halves came through different mirrors and
  referred to the single 4/4 nfet diode, so each mirror's error reached the output three
  times over, and its own output spread 13.1% (table below). Node Q now receives a copy of
  the sink from four units that match MNB unit for unit, and gives back a copy of MP17 from
  five matched 16/4 units. Its pfet diode MPQ therefore carries I(R2), and MPO copies that
  into ISUM with no other term. Both subtracted currents refer to devices beside their own
  copies, and the sink is only 1.6 times I(R2) at 27 C. The spread is now 1.7%.
- **Loop offsets of the nonlinear CTAT and the PTAT.** With the linear CTAT mended, the
  nonlinear CTAT set the spread. A loop offset moves I1 by the offset over n*VT*ln 8, and I3
  moves 2.8 times as much. With a 1 mV source in series with one gate, I3 moved 4.6% for
  MNA, 2.9% for one of the two MP1 units and 0.7% for one MN18 unit. The loop pfets are now
  two 16/16 units a side, the loop nfets and the pair units are 16/16, and the mirrors to
  ISUM are four 8/8 units a side. 16/16 output mirrors gained nothing measurable, and more
  loop area would add to the gate load that the start-up kick must charge. The PTAT loop and
  output went from 4/4 to 8/8 units. The W/L of every loop device is unchanged, so each SENSE
  diode still carries its loop's unit current.
- **Re-weighting.** The cascodes move each generator's output by a few percent, so the sum
  was set again: three PTAT units, four MPO units of the linear CTAT against four of MPQ, and
  five MPO units of the nonlinear CTAT against four of MPY. The unit counts alone gave either
  71 ppm/C at -4.5% or 42 ppm/C at +5.1% untrimmed, so the second set was kept and every
  resistor was lengthened by 5.1% (R1 76.7 um, RW 236.5 um, R2 1366 um, RN 588.6 um and
  RD 40.5 um, which keeps dV = I1*RD). At tt the tc bench reads 44.5 ppm/C and the fs bench
  reads an untrimmed full scale of -0.04%.
- **Untrimmed full scale at the corners.** The fs bench reads -8.0% at ss_cold and +12.3% at
  ff_hot (-0.04% at tt). With 3 sigma of mismatch (6.4%) both stay inside the -16% to +27%
  that the trim corrects with a step spared.
- **Overflow in tc at ss_cold and in mismatch samples.** At ss, 1.62 V and 80 C the tc bench
  stopped on "1.3e208 out of range for ^" during dynamic gmin stepping, although the point it
  then reached was right (IREF 3.935 uA, every loop alive). A 0.45 x 0.45 pw2nd clamp on s2
  of the PTAT cell, as on na of the nonlinear CTAT, lets gmin stepping finish on the same
  point, so the xhigh body of R1 was the one that ran away. tc at ss_cold then reads
  155 ppm/C. Over 20 mismatch samples at tt the tc bench still stops the same way in the trim
  search of samples 4 and 5. The 18 samples that finish give at most 168.7 ppm/C (sample 13).
  A further clamp on SENSE of the nonlinear CTAT, the other end of RD, only moved the stop to
  samples 4, 10 and 19, so it was taken out again. The body model scales its resistance by
  1.1228 - 0.1228*sqrt(1 + (1.304*V*Efac)^2), which turns negative once a few hundred volts
  sit across the body, so one Newton step that overshoots can run away. Which body does so in
  these samples is not found yet. This is open.
- **Loop replicas.** The replica currents on KICK at tt, 27 C and 1.8 V are now 0.1706 uA
  (PTAT), 0.2997 uA (linear CTAT) and 0.0888 uA (nonlinear CTAT), in place of 0.132, 0.328 and
  0.184 uA, because the loop pfets are now larger or self-cascoded and the 4/4 replica on KICK
  no longer copies them one to one. Against the same laws, the replicas sit between -9% (ss,
  -40 C) and +14% (ff, 105 C) of their design values, inside the 30% that the alive check
  allows.
- **TC at the corners.** The tc bench reads 44.5 ppm/C at tt, 155 at ss_cold and 131 at
  ff_hot, where the cells before the cascodes gave 22.3, 40.2 and 22.7. At ss_cold IREF
  falls by 2.2% from -40 to 90 C, and at ff_hot it rises by 0.9% from 80 to 105 C, so the
  first-order balance now moves with the corner. Both are inside the 250 ppm/C corner budget
  and the limit of 300, and the stretch goal of 150 is missed at ss_cold. The cause is not
  isolated yet. This is open.
- **Start-up load.** The larger loop devices put about 3,700 um2 of gate on SN of the
  nonlinear CTAT (830 um2 before) and 1,280 um2 on KN (512 um2). With the present start-up
  cell, 100 us after a 10 us ramp at tt the nonlinear-CTAT loop carries 14.8% of its intended
  current (startup bench). A 3 ms transient of the same deck reaches the intended 88.9 nA by
  1 ms, so there is no second stable state, only a slow charge. This is open with the
  start-up row.

### Supply sensitivity of each generator

Each generator's current into ISUM, swept from 1.62 to 1.98 V with the core at trim code
10000 (`make generators`, which runs `benches/generators.py` on the schematic netlists), in
%/V of its own output at 1.8 V. The limit is 1.5 %/V. The ss and ff rows take the
passives of ss_cold and ff_hot (`--process ss` or `ff`), and the before column is the same
script on the netlists of the cells before the cascodes.

| Generator | Corner | Before (%/V) | After (%/V) |
|---|---|---|---|
| ptat | tt, -40 C | +8.66 | +0.18 |
| ptat | tt, 105 C | +5.47 | +0.18 |
| ptat | ss, -40 C | +8.75 | +0.19 |
| ptat | ff, 105 C | +5.42 | +0.16 |
| ctat_lin | tt, -40 C | -24.65 | +0.08 |
| ctat_lin | tt, 105 C | -37.78 | +0.12 |
| ctat_lin | ss, -40 C | -24.51 | +0.09 |
| ctat_lin | ff, 105 C | -37.48 | +0.11 |
| ctat_nl | tt, -40 C | +50.49 | +0.70 |
| ctat_nl | tt, 105 C | +29.73 | +0.79 |
| ctat_nl | ss, -40 C | +52.22 | +0.77 |
| ctat_nl | ff, 105 C | +28.68 | +0.71 |

### Mismatch of each generator

Sigma/mean of each generator's own current into ISUM over 40 fixed-seed mismatch samples at
tt, 27 C and 1.8 V, with every device of the core in mismatch (`benches/generators.py
--samples 40`). The share is the generator's part of the untrimmed IREF spread, its
sigma/mean times its fraction of ISUM.

| Generator | Before (%) | After (%) | Share of IREF after (%) | Share allowed (%) |
|---|---|---|---|---|
| ptat | 4.62 | 2.16 | 0.39 | 0.8 |
| ctat_lin | 13.08 | 1.71 | 0.62 | 1.2 |
| ctat_nl | 3.43 | 3.25 | 1.49 | 1.2 |

The nonlinear CTAT is over its share. Its loop offset is what remains, and more loop area
would add to the start-up load, so this is open. The fs bench over its 20 samples at tt, trim
mirror included, gives an untrimmed sigma/mean of 2.13% (from -3.97% to +5.11%, sample 13
alone at +5.1%) against a limit of 2%. The same bench gave 1.74% before the clamp on s2 was
added, which changes the draws, so the figure is near the limit rather than clearly inside it.

## Trim mirror

- **Unit length.** A single pfet of L = 60 to 80 um has no model in the combined kit models,
  which stop at L = 20 um. Each unit is four L = 20 um devices in series.
- **Shared cascode per group.** With one cascode for each bit group the step came out at
  1.36 to 1.39% and the upper span at 20.5%, because the cascode's VSG moved with code while
  the units sat near triode. Every unit now has its own cascode at equal density.
- **Input without a resistor.** A plain self-cascode input left the units at 10 to 90 mV
  VDS, and the mirror gain moved by -2.4% at ss_cold against -0.8% at tt. R_CAS between ISUM
  and the unit gates now holds the units near 0.14 V VDS.
- **Small input cascodes.** W = 2, L = 2 cascodes gave 0.33 %/V of supply sensitivity.
  W = 6, L = 4 gives 0.12 to 0.18 %/V.

## DAC and its bias

- **Output resistance.** With the source device only 72 mV above saturation the output
  resistance was 0.88 Mohm at tt. A longer triode nfet in the VBC generator (L = 7.5 um)
  raised the inner node by 22 mV and gave 1.27 Mohm.
- **VBC noise.** Without a filter on VBC the generator's noise moved every unit's inner node,
  and the output noise was 64 pA/rtHz. A 1 Mohm and 14.5 pF low-pass on VBC brought the DAC's
  devices to 25 pA/rtHz with an ideal IREF. It also carries the cascode-gate charge at a range
  switch.
- **Power-up overshoot.** With the VBC filter in place the diode's cascode waited for the
  slow VBC, the IREF node ran high and overcharged VBN, and the output overshot 35% at
  ss_cold. The diode's cascode gate now takes the unfiltered generator node.

## Benches and faults

- **A planted fault that stops a bench is not caught.** The first circuit fault drew the PTAT
  pair 1:1. Its loop then carries about 10% of its design current, every bench stops at its
  alive check, and signoff counts a bench that stops as a crash rather than a catch (seen on a
  two-fault test project: the fault whose bench exited 1 was reported as not caught). The
  fault is now the PTAT output drawn as one unit instead of three. Every loop still runs, the
  trim still reaches full scale at 27 C, and tc reads 792.5 ppm/C at tt against 300 with the
  self-cascoded cells.
- **Settling read a ringing tail.** At ss_cold the trapezoidal rule rang by 0.7% from step to
  step on the low-range output, and settle reported the waveform as still moving. The
  transient benches now integrate with Gear.
- **Range window.** The range-switch window ended on the next edge, so its last sample
  belonged to the next step. It now closes 1 us before the edge.
- **lin cost.** One linearity run took 140 CPU-s, nearly all of it in about 50 Newton
  iterations per code step as the bit drivers flip. Stepping the code in Gray order and
  solving with KLU cut a 16-code sweep from 15.8 to 8.9 CPU-s.

- **Stray operating point with the kicks half on.** At ss, 1.62 V and 100 C a fresh `op`
  settled with the start-up node S at 0.41 V and the PTAT loop at 4% of its current. A power-up
  transient of the same netlist reaches S = 4.5 mV, the PTAT loop at 0.171 uA and IREF at
  3.939 uA. Every bench netlist now carries `.nodeset` S = 0, which gives the transient's point
  exactly (3.93947 uA), because a dead core is no solution with the kicks off.
- **Unrestored notes against restored laws.** The loop check compared the unrestored runs
  with a PTAT design current that follows the restored xhigh TC, which differs by 30% at
  105 C. Unrestored runs are now checked against the unrestored law.

- **Overflow in three linearity sweeps.** At ss_cold, mismatch samples 4, 10 and 17 stopped
  in the lin sweep with ngspice reporting values of 1e155 to 1e286 out of range for a power.
  The res_xhigh_po body model raises a node voltage to a power, and this kit resistor is known
  to find false operating points of hundreds of volts. A clamp or a continuation step is the
  next thing to try. This is open.

## Bench time

Wall-clock seconds summed over the runs of one `signoff run signoff/ibias.toml`, on 8 cores
that were shared with other simulations at the time, so the figures overstate CPU time. The
spec check took 2,762 s of wall-clock time.

| Bench | Runs | Seconds |
|---|---|---|
| lin | 60 | 16,519 |
| tc | 23 | 1,533 |
| line | 3 | 1,046 |
| settle | 3 | 612 |
| fs | 23 | 548 |
| function | 3 | 539 |
| noise | 3 | 512 |
| trim | 3 | 84 |
| iq | 1 | 69 |
| loops | 3 | 59 |
| startup | 3 | 50 |

lin alone is far over the budget of 2,000 CPU-s for every bench together. Each code step
still takes about 50 Newton iterations on about 2,000 devices.

## Simulator

- **Temperature steps inside one run.** In a control loop, `set temp` changed nothing, and
  `option temp` placed before `reset` was undone by it. `reset` must come first. Benches
  avoid the question: a restored netlist holds one temperature, so each temperature is its
  own ngspice run.
- **Mismatch draws follow the netlist order.** A debug deck that added a probe device drew
  different mismatch from the bench it copied, and at first looked like a second operating
  point. Mismatch samples are compared only through the signoff benches.
- **Stray operating points.** Sweeping temperature with `reset` and `op` in one run now and
  then converged to a point with 130 to 250 uA in one loop (for example at 40 C in an
  ff sweep). A fresh run at that temperature, a `.nodeset` pushed toward it and a power-up
  transient all find the normal point. Every bench therefore starts each temperature from a
  fresh operating point and checks each loop's replica current against its design value.
