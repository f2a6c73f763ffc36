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
  16/16 pfets. Once the kick let go it charged its gates slowly, and 100 us after a 10 us
  ramp it carried 5.0% of its intended current (81.5% after a 1 ms ramp, startup bench,
  ss_cold). The kick now holds until the loop is near two thirds of its current (see
  Start-up), and the loop reaches 100% at the probe.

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
  now moves at most 0.9 %/V at tt, ss_cold and ff_hot (table below), and the line bench reads at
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
  reads an untrimmed full scale of -0.04%. The weights changed again when the PTAT output
  moved onto a res_high_po (see Resistor sheets apart).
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
  sit across the body, so one Newton step that overshoots can run away. On the drawn core,
  sample 5 at 100 C settled with SENSE of the nonlinear CTAT at 975 V and na clamped at
  -0.84 V: the runaway was positive, which no pw2nd clamp stops. An off pfet with its source
  on SENSE (W = 0.42 um, L = 0.5 um, gate and body on VDD) now clamps it below VDD + 0.6 V,
  and all 20 samples of the tc bench at tt finish, at most 168.4 ppm/C (CI run on the
  extracted core, sample 18).
- **Loop replicas.** The replica currents on KICK at tt, 27 C and 1.8 V are now 0.1706 uA
  (PTAT), 0.2997 uA (linear CTAT) and 0.0888 uA (nonlinear CTAT), in place of 0.132, 0.328 and
  0.184 uA, because the loop pfets are now larger or self-cascoded and the 4/4 replica on KICK
  no longer copies them one to one. Against the same laws, the replicas sit between -9% (ss,
  -40 C) and +14% (ff, 105 C) of their design values, inside the 30% that the alive check
  allows.
- **TC at the corners.** The tc bench reads 44.5 ppm/C at tt, 155 at ss_cold and 131 at
  ff_hot on the schematic, and 52.3, 128.8 and 160.0 on the extracted core (CI run), where the
  cells before the cascodes gave 22.3, 40.2 and 22.7. At ss_cold IREF
  falls by 2.2% from -40 to 90 C, and at ff_hot it rises by 0.9% from 80 to 105 C, so the
  first-order balance now moves with the corner. Both are inside the 250 ppm/C corner budget
  and the limit of 300, and the stretch goal of 150 is missed at ff_hot on the extracted
  core. The cause is not isolated yet. This is open.
- **Start-up load.** The larger loop devices put about 3,700 um2 of gate on SN of the
  nonlinear CTAT (830 um2 before) and 1,280 um2 on KN (512 um2). With the start-up replicas
  still sized for the old units, 100 us after a 10 us ramp at tt the nonlinear-CTAT loop
  carried 14.8% of its intended current (startup bench). Each start-up replica now uses its
  loop's own units and resistor length (8/8 on 76.7 um, 4/4 on 236.5 um, 16/16 on 588.6 um),
  and every loop is at 99.9% or more at its probe at tt, ss_cold, ff_hot and at tt with 1.62 and
  1.98 V, with release points of 60.4 to 71.3% (startup bench, schematic).

### Supply sensitivity of each generator

The generators bench takes each generator's own output off ISUM onto a node of its own, held
at the trim input's voltage through a 0 V ammeter, as the model's core block run does, and
drives the trim mirror with the design's ISUM for 4 uA at trim code 10000. The core's IREF
flows into the DAC bias, and the res_xhigh_po body TC is restored. At -40 and 105 C the supply
is stepped from 1.62 to 1.98 V in 90 mV steps, and the figure is (max - min) of the output
over its value at 1.8 V, per volt. Every loop is held to its law at each step. Rows
supply_ptat, supply_ctat_lin and supply_ctat_nl of the recorded runs hold each figure to
1.5 %/V.

The table comes from `make generators` (`signoff sim benches/records.toml generators --corner
tt,ss_cold,ff_hot --samples 0 -j 2`) on commit c18d6db, with the core simulated from Magic's
extraction of its layout and the DAC bias from its schematic. At ss_cold and ff_hot the
devices and resistors are those of the corner, and the temperature and supply are the
bench's own. Every row is met, and every output is lowest at 1.62 V and highest at 1.98 V,
so the figure is also the end-to-end slope.

| Generator | Corner | Output at 1.8 V, -40 C (uA) | -40 C (%/V) | Output at 1.8 V, 105 C (uA) | 105 C (%/V) |
|---|---|---|---|---|---|
| ptat | tt | 0.6991 | 0.140 | 1.0266 | 0.173 |
| ptat | ss_cold | 0.6288 | 0.152 | 0.9263 | 0.194 |
| ptat | ff_hot | 0.8010 | 0.130 | 1.1723 | 0.152 |
| ctat_lin | tt | 0.8202 | 0.081 | 0.5931 | 0.120 |
| ctat_lin | ss_cold | 0.7497 | 0.088 | 0.5416 | 0.132 |
| ctat_lin | ff_hot | 0.9246 | 0.076 | 0.6699 | 0.111 |
| ctat_nl | tt | 0.3436 | 0.492 | 0.2443 | 0.699 |
| ctat_nl | ss_cold | 0.3159 | 0.538 | 0.2229 | 0.773 |
| ctat_nl | ff_hot | 0.3838 | 0.452 | 0.2752 | 0.642 |

The largest figure is the nonlinear CTAT's 0.773 %/V at ss_cold and 105 C; its output is a
quarter of I3. Before the cascodes, an earlier script that read each generator through its
own ammeter on the schematic gave +8.7 (PTAT), -24.7 (linear CTAT) and +50.5 %/V (nonlinear
CTAT) at tt and -40 C, end to end.

### Mismatch of each generator

Sigma/mean of each generator's own current into ISUM over 40 fixed-seed mismatch samples at
tt, 27 C and 1.8 V, with every device of the core in mismatch. These figures come from a
mismatch mode of the earlier generator script on the schematic, before the PTAT follower was
drawn. The generators bench has no such mode, and they have not been run again. The share is the generator's part of the untrimmed IREF spread, its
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
On the extracted core the same bench gives 1.67% (CI run), again with other draws.

## Start-up

Each self-biased loop has its own kick, a 1/4 nfet from the loop's pfet gate line (KP, KL,
KN) to VSS, whose gate is the net GKP, GKL or GKN. The kick is judged on the gate of the
loop's nfet diode (SP, SL, SN), a node that no kick drives. That node gates a copy of the
loop's degenerated branch (8 units of the loop's own nfet on a resistor of the same kind and
length) and two plain diode units. The copy is mirrored 2:3 onto GK and pulls it up, and the
plain units pull it down, so the kick is on while the copy carries more than 4/3 of a diode
unit. The copy carries 8 times a diode unit at low current and exactly one at the operating
point, so the kick lets go at a fixed fraction of the loop's own current, near 65% in weak
inversion, whatever the corner, temperature or supply.

A dead loop leaves both copies empty. A weak pull-up (two 0.42/20 pfets in series) then holds
a node d high, which lifts GK through a 1/1 nfet follower. Twelve diode units pull d low once
they carry the pull-up's current. The worst case is ss at -40 C and 1.98 V, where the pull-up
carries 393 nA and a PTAT diode unit 92 nA, so d falls at 36% of that loop's current, well
under its release point. With eight units it fell at 53%.

The start-up draws 1.62 uA at tt, which takes the core from 16.45 to 18.07 uA (IREF
included, operating point of the startup deck with an ammeter in the core's supply). iq at
tt reads 20.4 uA.

- **Release on an absolute threshold.** The first start-up had one node S, held up by an
  absolute pull-up and pulled down once pfet replicas on the loops' kick nodes outweighed it.
  The nonlinear-CTAT replica watched KN, which its own kick pulls low, so S let go when that
  loop carried about 5% of its 91 nA at ss_cold, and the loop crawled for 150 us (startup
  read 4.9%). The pull-up carried 174 nA at 1.62 V and 391 nA at 1.98 V while the loops
  moved under 0.6%, so a release set at 50% at the low supply would sit above 100% at the
  high one and hold its loop high. The per-loop ratio release replaces it.
- **A pfet kick is too weak.** A pfet kick from the gate line to VSS was tried first,
  because its on state (GK low) is the state every node starts in. As a follower it cannot
  pull the gate line much below its own threshold. KP stayed at 0.95 V at tt, where a 4/4
  loop pfet carries 6 nA against 132 nA, and the loops crawled. With no pull-up on GK, leakage
  also set GK (0.68 V after a 10 us ramp at tt). The kick is therefore an nfet with d as its
  default.
- **Body effect in the pull-up.** With six 0.42/20 pfets in series, d rose only when the
  ramp passed 1.5 V at tt, because the lower devices sit far below their well. Two in series
  raise d from about 1.2 V.
- **Release point.** The startup bench measures it in a third run. After a 10 us ramp, a
  current fed into each loop's pfet gate line rises from 0 at 60 us to half the loop's intended
  current at 260 us and drags the loop down. The loop's current when its kick gate rises
  through 0.2 V is the release point. The comparator has no positive feedback, so the kick
  lets go at the same point on the way up. Under a larger load the kick holds its loop at the
  release point, and the nonlinear-CTAT loop, whose diode node lags behind RD, then relaxes in
  bursts. That happens only under the test load.

Release points in percent of each loop's intended current, from `signoff sim
signoff/ibias.toml startup --corner C --samples 0`, with `--at vdd=V` where a supply is given,
on the schematic:

| Corner | Supply | PTAT | Linear CTAT | Nonlinear CTAT |
|---|---|---|---|---|
| tt, 27 C | 1.8 V | 67.8 | 67.6 | 62.6 |
| tt, 27 C | 1.62 V | 67.7 | 67.6 | 63.5 |
| tt, 27 C | 1.98 V | 67.9 | 67.7 | 61.7 |
| ss_cold | 1.62 V | 69.4 | 69.1 | 65.7 |
| ss_cold | 1.98 V | 69.6 | 69.3 | 63.1 |
| ff_hot | 1.98 V | 66.9 | 66.8 | 61.0 |
| ff_hot | 1.62 V | 66.7 | 66.6 | 62.4 |

The same runs read every loop at 98.5 to 100.1% of its intended current at both probes, with
every kick off. With the PTAT kick cut (the planted fault `kick_cut`) that loop reads 0.001
to 0.06% after a 10 us ramp at tt, ss_cold and ff_hot while the other two reach 100%, and the
bench runs to the end.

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
- **Reach at the crossings.** With 71 input units and 55 fixed outputs the trim covered
  -17.4% to +29.1% untrimmed in steps of 1.41%, and fast devices with high resistors read
  -17.6%, so the search ended on code 11111 (`make crossings`). A unit of 1/68 with 52 fixed
  outputs (-18.1% to +30.8%) still needed code 11111 there, because the required gain of
  1.214 lies between codes 30 and 31. The trim now has 68 input units and 53 fixed outputs,
  so code 01111 is the design's centre and code 10000 reads 1/68 high. That also centres the
  trim on the typical untrimmed reading, which was -1.6% with the old centre. The step is
  1/69 of the code-10000 current (1.45%). In the layout the 53rd fixed unit takes the centre
  row beside the bit-0 unit, so the array has no dummy unit.
- **Alive check of the trim deck.** The trim deck runs at the corner's own temperature
  without the restored body TC. At ss with low resistors and 105 C it read 5.10 uA at code
  10000, 27.5% over 4 uA, and stopped on its 25% window around the trimmed target. The deck
  now reads each loop's replica current and holds it to that loop's unrestored law at the
  run's resistor corner, as lin does.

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

- **Noise at ff_hot.** With 2.5/6.5 units (16.25 um2 of gate) and a VBN filter of 0.5 Mohm and
  73 pF, the output noise at 100 kHz on the 1.008 mA setting was 42.1 pA/rtHz at ff_hot (noise
  bench, schematic), against the budget of 34 at every corner. A per-device listing of the
  same deck put R1's body at 24.4 pA, the array's source devices at 22.3 (18.7 of it thermal),
  the diode at 15.1 and IREF from the core at 19.8. At ff_hot R1 falls to 0.35 Mohm and the
  VBN time constant to 40 us, so the filter passed most of what sits behind it, and a larger
  MIM alone lowers only the R1 term. The units are now 5/13 (65 um2), with the same W/L so
  that Vov stays at 0.21 V at tt. Their flicker noise halves, and their gates put 195 pF on
  VBN, which lets the filter use the whole time-constant budget with a much smaller R1. The
  diode is still two units (5/13) and MN still half a unit (2.5/13). The array's thermal noise
  does not change with area and is now the largest term.
- **Old resistor with the new units.** With the 5/13 units, R1 still 68 um and the 40 MIM
  plates on VBN, the noise at ff_hot was 29.0 pA, but R1 times the VBN capacitance was
  134 us at tt and 195 us at ss_cold against 80 and 120 us (AC deck at the noise bench's
  operating point, card TC restored).
- **MIM on the diode node, not taken.** We moved the 40 plates from VBN to the IREF node,
  where they form a pole near 80 kHz with the diode's 27 kohm ahead of R1. With R1 at 53 um
  (76 us at tt) the noise at ff_hot was 30.4 pA, against 30.7 pA with the plates on VBN and
  the same time constant. The range switch at tt then took 399 us against 366 us, because
  the kick lands on the gates alone. The plates stay on VBN.
- **VBC noise through the larger units.** With the 5 um units the source devices' drain
  diffusion and overlap couple the cascode-gate noise onto VBN. With 8 VBC plates, MN, MB,
  MP1, MP2 and R2 gave 14 pA of the 33.0 pA at ff_hot (MIM on the diode node). The VBC
  filter now has 16 plates (29 pF, a pole near 4.5 kHz), which brought the total to 30.4 pA.
- **Time constant with every bit off.** An off unit sits in triode with its whole channel
  under the gate, so with every bit off the array adds 40 pF (307 pF on VBN at tt against
  268 pF at full scale). With R1 at 38.6 um the time constant was 76 us at full scale but
  87 us at tt and 124 us at ss_cold with every bit off. R1 is now 34.2 um, sized for the
  all-off state, and the noise at ff_hot rose from 30.7 to 31.9 pA.
- **Larger range kick.** Because a 5/13 unit gives up four times the channel charge of the old
  one, the range switch at code 63 now steps the output by -43% and +35% at tt (-44% and +33%
  at ss_cold), against about 30% before. High to low and back, it clears in 328 and 314 us at
  tt (settle bench) and in 451 and 439 us at ss_cold. The ss_cold figure comes from a
  transient that starts from the operating point, because the ss_cold supply ramp still waits
  on the start-up repair. The function bench holds each code for 0.5 ms. With R1 at 38.6 um
  that left about 1.3% of the 63-to-1 kick on high-range code 1 at ss_cold (3.1% against 1.8%
  for the other codes). With R1 at 34.2 um the worst code error at ss_cold is 2.65%, against
  2.05% with the old units, inside the 7% of the function row.

The table gives the DAC and its bias as they now stand. Time constants are R1 times the
whole VBN capacitance, from an AC deck at the noise bench's operating point with the card TC
restored. After a range switch the VBN waveform decays with 73 to 84 us at tt and 104 to
115 us at ss_cold, which also counts the diode's 1/gm in series with R1. The noise comes
from the noise bench.

| Item | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit source device, W/L | 5/13 | 5/13 | 5/13 |
| unit Vov (VGS - Vth) | 0.211 V | 0.161 V | 0.274 V |
| R1, 34.2 um of res_xhigh_po | 0.251 Mohm | 0.342 Mohm | 0.178 Mohm |
| MIM on VBN, 40 plates of 30 x 30 um | 73 pF | 82 pF | 63 pF |
| VBN capacitance, full scale and every bit off | 268, 307 pF | 286, 321 pF | 257, 295 pF |
| VBN time constant, full scale and every bit off | 67, 77 us | 98, 110 us | 46, 53 us |
| VBC filter | 1 Mohm, 29 pF | | |
| noise at 100 kHz, 1.008 mA | 27.2 pA/rtHz | 25.7 pA/rtHz | 31.9 pA/rtHz |
| array source devices in that noise | 18.8 pA | 17.5 pA | 19.8 pA |
| R1 body in that noise | 12.6 pA | 11.0 pA | 14.1 pA |
| off leakage into IOUT, every bit off, 1.6 V sink | 0.9 nA | 0.8 nA | 12.3 nA |
| output resistance, high range full scale, 0.5 to 1.6 V sink | 1.31 Mohm | 1.48 Mohm | 0.97 Mohm |
| saturation margin at a 0.5 V sink, source and cascode | 99, 121 mV | 111, 167 mV | 82, 71 mV |

Over 200 instances at tt_mm with one gate voltage, sigma(I)/I is 0.41% for a 5/13 unit and
0.89% for the old 2.5/6.5 unit. The DAC bias draws 5.9 uA at tt, IREF included. At ss_cold
the pass pfets that carry VBC to the high-range cascode gates add 13 pA of thermal noise,
which the total of 25.7 pA already includes. The output resistance at ff_hot was 0.92 Mohm
with the old units. The array's wire-load estimates now take a unit pitch of 10.5 um for the
wider units.

## Resistor sheets apart

res_xhigh_po and res_high_po have separate implants, so their sheets can sit at opposite kit
limits where no corner of the kit moves them apart. In the first core the PTAT output went
as 1/R_xhigh and both CTAT currents as 1/R_high_po, so the ratio of the sheets set the weight
of the PTAT slope, about 2,000 ppm/C of cancelled slope in the sum. With the sheets at
opposite limits (nominal devices, 1.8 V) the box TC of IREF read 656 and 585 ppm/C on the
extracted core (`make crossings` on commit 9600f7e) and 627.5 and 617.2 ppm/C on the
schematic (commit 995ed7b), against 300. The limit allows a ratio error near 13% at most.

- **PTAT output across a res_high_po.** Eight more units of the pair's K side (MN3, gate on
  SENSE, with lvt cascodes MCN3), interleaved with MN2 in the pair's row, run at the loop
  current that one more loop unit (MP3, MCP3) feeds into their drain F. The pfet stack MF,
  MCF (gates on F) tops up R3, 88 um of res_high_po on the copy's source s3, until the copy
  carries the loop current, so s3 sits at s2 and R3 carries delta-VGS/R3. One copy of MF
  (MFO, MCFO) and one loop unit (MPO, MCPO) put that current into ISUM, where three loop
  units used to. R1 now sets only the loop current, and on the schematic s3 sits within
  10 uV of s2. The PTAT current falls from about 5,800 to about 2,800 ppm/C (the high_po body
  TC is +514 ppm/C, the xhigh body -2,470), so its share of ISUM roughly doubles, to about
  0.8 uA.
- **Weights.** Each variant was a patched copy of the schematic netlists, run with
  `signoff sim benches/records.toml tc --samples 0 --schematic` on commit 995ed7b (box TC
  in ppm/C, no mismatch, 1 pF on F, 8 to 17 extra trim input units in place of the later
  mirror change):

| R3 (um of 0p35) | Nonlinear-CTAT units | tt | ss_cold | ff_hot | tt_xhigh_low | tt_xhigh_high |
|---|---|---|---|---|---|---|
| 80 | 5 | 100.2 | | | 244.5 | 289.0 |
| 86 | 4 | 84.9 | 116.3 | 121.7 | 200.8 | 270.9 |
| 84 | 5 | 82.4 | 148.1 | 120.0 | 201.3 | 324.5 |
| 88 | 4 | 76.5 | 129.9 | 110.8 | 180.0 | 288.1 |
| 91 | 4 | 85.2 | 152.5 | 95.5 | 149.4 | 313.3 |

  R3 of 88 um and four nonlinear-CTAT output units (c = 1, was 5/4) were kept. The
  remaining concave bow of IREF, about 1% over the range, comes from the new PTAT law and
  sets a floor of about 75 ppm/C at tt.
- **The follower's own loop.** It runs from F through MF to s3 and back through the copy's
  source. Broken at MF's gate by 1e15 H and 1e15 F (tt, 27 C, code 16 into 100 kohm, a plain
  ngspice deck on the patched netlist) its return ratio is 77.7 dB at DC. With nothing on F it
  crosses 0 dB at 8.0 MHz with the phase well past -180 degrees, so it is unstable. 1 pF from
  F to VDD gave 40 degrees of phase margin at 267 kHz, 2 pF 62 degrees and 4 pF 75 degrees at
  72 kHz. Four pfet gates of 8/16 (MCC, about 4 pF) now load F, and the loops bench shows the
  margin as row `follower_margin` (at least 45 degrees): it breaks the loop at the gates of MF
  and MCF, leaves MFO, MCFO and MCC on F, and reads T = -v(F).
- **Follower broken at DC, mended.** The bench first drove the broken gates from a DC source
  at F's closed-loop voltage, carried with 12 digits. At ff with high resistors and -40 C the
  loop's DC gain left F at 0.24 V against 0.76 V, and the bench stopped. The follower is now
  broken for AC only: 1e15 H keeps its gates on F at DC and 1 V AC reaches them through
  1e15 F. The margin at tt is 72.8 degrees either way.
- **Floating xhigh joint.** The model bench's whole-circuit deck on the extracted core stopped
  at every corner on an overflow of the res_xhigh_po body model during gmin stepping, in one
  half of R1 and of its start-up copy, whose two folded segments met at a joint with nothing
  else on it. Both are drawn in one piece now, as RD already was.
- **Trim centre.** With the copy into the trim's pfet diode at 32 units, ff with high
  resistors read -17.7% untrimmed and trimmed to code 31 with no step to spare, while ss with
  low resistors read +21.6% at code 4. The copy now has 33 units, which moves every untrimmed
  figure up by 3.1%: the two crossings trim to codes 28 and 2. fs then stopped at ss with low
  resistors, because its untrimmed alive window was 25% and the crossing reads +25.4%. The
  bench now holds the untrimmed full scale to what the trim corrects, -17.9% to +30.2%.

With the sheets at opposite limits the extracted core then read 190.7 and 269.6 ppm/C
(`make crossings` on commit 0d31ffd). The nonlinear CTAT still followed the ratio, because
its exponent was I1*RD/(n*VT) with RD on res_xhigh_po and I1 set by res_high_po.

### The TC card at the crossing's own sheet

- **TC restored at the wrong sheet.** The sheet crossings scaled every xhigh body by 1.35 or
  0.747 but restored the body TC with tc1 at the corner's own sheet parameter, 2000 ohm/sq.
  The card gives tc1 = -1.47e-3 - 5e-7*rsheet, so at 2300 ohm/sq it is -2.62e-3, not
  -2.47e-3. A crossing corner now names its xhigh sheet (`xhigh_sheet`) beside its scale, the
  benches restore tc1 at that sheet, and a bench fails on a scale without a sheet
  (tests/test_xhigh.py). With tc1 at 2300 ohm/sq the extracted core of commit c728f6f read
  341.6 ppm/C at tt with xhigh x1.35 (`signoff sim benches/records.toml tc --corner
  tt_apart_high`), against the limit of 300.
- **Curvature from two sheets.** In that core the exponent x = I1*RD/(n*VT) of the
  nonlinear CTAT came down to ln(8)*RD/RN with RD on res_xhigh_po and RN on res_high_po. Its
  fall with temperature came only from the two body TCs (about -3e-3 /C apart), and its
  size followed the ratio of the two sheets. With x1.35 the nonlinear CTAT's share of ISUM
  went from 0.73 to 1.07 uA, and with x0.747 to 0.53 uA (schematic, tt, trim code 16).

### Nonlinear CTAT on one sheet

RD is now 60 um of res_high_po, the sheet of RN and R2. Besides the loop current I1 it
carries IQ, one 8/8 unit (MPI, with its lvt cascode MCPI) on the linear CTAT's Q diode of four
such units, about 0.18 uA at 27 C. So dV = (I1 + IQ)*RD, where I1*RD/(n*VT) is a constant
and IQ*RD/(n*VT) is VSG/(R2*n*VT) times RD, which falls as VSG/T does. Both terms are ratios
of one sheet. I3 then falls convex with temperature, 1.23 to 0.80 of its 27 C value over -40
to 105 C, where the old I3 was nearly flat with a concave bow. The linear CTAT's Q gate is a
port of both CTAT cells (net QL of the core). The loop diode MNA now carries I1 + IQ, so the
loop runs 41% higher at 27 C (0.125 uA on its KN replica) and follows about sqrt(T)/R; the
benches' loop law says so. One MPO unit against the four of MPY puts a quarter of I3 into
ISUM (c = 1/4), R3 is 77.2 um for more PTAT, and the trim's copy into its pfet diode has 39
units instead of 33, because ISUM fell from about 2.2 to 1.9 uA. The fs bench reads the
untrimmed full scale at +2.4% at tt (extracted core), near the +1.5% of the core before.

- **Weights.** Each variant ran as a patched copy of the schematic netlists through the core
  alone into a diode, trim code 16, -40 to 105 C, and the three generators' outputs were read
  apart, so the weights could be set on the printed currents. The box TC of the weighted sum
  followed IREF's within 3 ppm/C. The chosen set (RD 60 um, one injected unit, c = 1/4,
  R3 77.2 um, 38 mirror units in the trial) read 5.2 ppm/C at tt, 22.4 at ss_cold, 22.7 at ff_hot, 11.2
  and 9.7 at ss and ff devices with nominal resistors, and 5.5 and 5.9 ppm/C at tt with xhigh
  x1.35 and x0.747. Before, the same runs gave 76.4 ppm/C at tt and 363 with x1.35.
- **Too much IQ.** RD of 113 um with the same unit made I3 2.2 uA, four times the old one and
  so strongly CTAT that the best weights needed R3 near 68 um and c below 1/8.
- **A sink took the curvature away.** Taking IQ back out of SENSE through an nfet copy would
  have left the loop as it was. The exponent's prefactor is then I1 alone, I3 came out nearly
  linear (0.98 to 1.02 of its 27 C value), and the sum reached at best 27 ppm/C with no
  curvature to trade. Its operating points stepped gmin slowly, one tc run at tt taking
  14 minutes. The injection into MNA was kept.
- **Start-up.** IQ reaches SENSE whenever the linear CTAT runs, so the nonlinear-CTAT loop has
  no zero-current state of its own while the linear CTAT runs. The startup bench then shows no
  release point for this loop: its load on KN drags the loop down, but SENSE stays up on IQ and
  the kick does not come back on. The other two loops release as before, and every loop is at
  100% at its probe at tt and ss_cold (startup bench, extracted core, commit 72eb586).
- **Figures.** On the extracted core of commit 72eb586 the tc bench reads 9.4, 15.8 and
  29.8 ppm/C at tt, ss_cold and ff_hot (trim codes 14, 21 and 6), against 81.8, 118.8 and
  117.5 before. The sheet crossings are in doc/crossings.md.

## Benches and faults

- **A planted fault that stops a bench is not caught.** The first circuit fault drew the PTAT
  pair 1:1. Its loop then carries about 10% of its design current, every bench stops at its
  alive check, and signoff counts a bench that stops as a crash rather than a catch (seen on a
  two-fault test project: the fault whose bench exited 1 was reported as not caught). The
  fault became the PTAT output drawn as one unit instead of three. With the follower's
  output the same trap returned (see Error and noise model), and the faults are now R3 drawn
  in res_xhigh_po, which the tc row catches, and the trim mirror drawn with one unit too
  many, which the trim takes back at 27 C and the model row catches (see Error and noise
  model). Every loop still runs and the trim still reaches full scale at 27 C in both.
- **R3 fault at equal resistance.** The first R3 fault drew 14.3 um of res_xhigh_po, which
  ngspice gives 105.3 kohm at tt and 27 C, 18.9% more than the 88.5 kohm of the schematic's
  88 um of res_high_po, and tc read 752 to 968 ppm/C over the three corners. A deck of the two
  kit resistors alone (tt, 27 C) put equal resistance at 12.03 um then. R3 is now 77.2 um of
  res_high_po (77.8 kohm at 0.3 V), which 10.57 um of res_xhigh_po matches, so the fault draws
  10.57 um in the schematic and one 10.57 um segment in the layout script. The layout's two
  38.6 um segments of res_high_po come to 78.7 kohm with their heads. With the patch on commit
  a219f05, tc at tt on the extracted core reads 1481 ppm/C and the bench exits 0. The other
  corners were not run outside CI.
- **Settling read a ringing tail.** At ss_cold the trapezoidal rule rang by 0.7% from step to
  step on the low-range output, and settle reported the waveform as still moving. The
  transient benches now integrate with Gear.
- **Range window.** The range-switch window ended on the next edge, so its last sample
  belonged to the next step. It now closes 1 us before the edge.
- **Measurement code of the locked rows.** The worst code error of function, the spread of
  line, the conversions of iq and noise and the targets and windows of settle were written
  inside each bench and had no tests. They are now functions of benches/measure.py with
  known-answer tests beside the others. iq and noise print the raw ngspice values (the supply
  branch current in A, the noise density in A/rtHz) and convert them in Python, so that the
  sign of a supply draw (negative for i(Vsup)) and the 1e12 scale are tested. At tt on the
  schematic the five benches printed the same figures on commit c728f6f and on commit 02c7794:

  | Bench | Figures at tt, schematic |
  |---|---|
  | function | code_err_pct 0.186328, code_err_unrestored_pct 0.363 |
  | line | dfs_low_pct 0.256398, 0.230606, 0.246394; dfs_high_pct 0.256601, 0.231798, 0.248111 |
  | iq | iq_ua 18.4636, 18.4635, 18.4634 |
  | noise | in_100k_pa 26.0422, in_100k_unrestored_pa 22.6144 |
  | settle | t_ramp_us 427.369 and 506.175, t_range_us 327.955 and 313.664 |

- **lin cost.** One linearity run took 140 CPU-s, nearly all of it in about 50 Newton
  iterations per code step as the bit drivers flip. Stepping the code in Gray order and
  solving with KLU cut a 16-code sweep from 15.8 to 8.9 CPU-s.

- **Stray operating point with the kicks half on.** At ss, 1.62 V and 100 C a fresh `op`
  settled with the first start-up's node S at 0.41 V and the PTAT loop at 4% of its current.
  A power-up transient of the same netlist reached S = 4.5 mV, the PTAT loop at 0.171 uA and
  IREF at 3.939 uA. Every bench netlist carried `.nodeset` S = 0, which gave the transient's
  point exactly (3.93947 uA), because a dead core is no solution with the kicks off. With the
  per-loop start-up the nodeset holds each kick gate (GKP, GKL, GKN) at 0 instead. A fresh
  `op` at ss, 1.62 V and 100 C now gives the transient's point with or without it (PTAT
  replica 0.13925 uA in both), and trim at tt reads the normal point (IREF 4.119 uA at
  code 10000).

- **Unrestored notes against restored laws.** The loop check compared the unrestored runs
  with a PTAT design current that follows the restored xhigh TC, which differs by 30% at
  105 C. Unrestored runs are now checked against the unrestored law.

- **Overflow in the linearity sweeps.** At ss_cold, mismatch samples stopped in the lin sweep
  with ngspice reporting values of 1e155 to 1e286 out of range for a power, and after the
  array was enlarged even the nominal run at tt stopped the same way. ngspice named the device:
  the body of R1 in ibias_dac_bias. VBN and VBC are held at DC only through res_xhigh_po
  bodies, whose conductance falls at large voltage, so a Newton step could run them out. A
  pw2nd diode of the smallest area now clamps each node, and all 20 samples at ss_cold and
  ff_hot finish (lin bench, schematic).
- **lin from the bit currents.** The full sweep took 140 to 280 CPU-s a run. lin now takes
  eight points per range (every bit off, each bit alone, every bit on) in one DC sweep, in
  about 22 CPU-s a run on the schematic, and the all-on point agrees with the sum of its bits
  within 5e-4 LSB at ss_cold and ff_hot over 20 samples. Its alive check once compared an
  unrestored LSB at -40 C with the untrimmed budget and failed sample 15 at ss_cold at -16.5%
  although that sample sits at -9.5% at 27 C. The deck now takes one more operating point at
  27 C for that check.
- **Kick gates out of reach on the drawn core.** The nodeset and the kick probes named
  xstartup.gkp and its like, which the flat extraction does not have. The kick gates are now
  ports of ibias_startup, so they are nets of the core's top cell in both views, and
  every bench fails on a probe or nodeset node that its netlist lacks.

- **Loop laws blind to the resistor corner.** Every alive check held each loop to a law
  drawn from tt and temperature alone. At the crossing of ss devices with low resistors the
  startup bench stopped with the PTAT loop 45% over that law, and `make trim-mismatch` lost 8
  of 20 ff_hot samples with the Widlar loop 30.5% over it at -40 C, on live circuits. Each
  law now divides by the sheet of the run's own resistor corner, read from the kit header
  (1700, 2000 or 2300 ohm/sq for res_xhigh_po, 277, 325 or 370 for res_high_po), and both
  reruns pass (startup at ss_rc_low_cold, 20 of 20 ff_hot samples within 7%, schematic).
- **Steering a stray point by nodeset, not taken.** Before the 975 V point on SENSE was
  found, a retry of the operating point with nodesets on the loop nets, taken from a
  power-up transient, still landed on it. The retry was removed and the node was clamped.
- **Crossings stopped half way.** `make crossings` runs two sweeps under pipefail, and the
  first sweep's misses stopped make before the sheet-ratio sweep. The second sweep now runs
  whatever the first gives, and the target fails after both.

## Error and noise model

`model/` holds the model of the IP's output current and noise, `model/ibias.py` its
equations and `model/fit.py` the fit of its parameters. The bench `model`
(`benches/model_agreement.py`) fits the parameters at each corner from block runs with ideal
drive, then simulates the whole circuit apart and holds the model against it. The model reads
no figure of the whole-circuit runs. It takes only the trim code that the bench's own trim
search found on the whole circuit, because the IP is trimmed that way.

| Block run | Drive | Parameters |
|---|---|---|
| core blocks | the core with each generator's output units moved to a node of their own, held at the trim input's voltage through a 0 V ammeter; an ideal ISUM of 4 uA over the trim ratio at the bench's code; IREF into the DAC bias | each generator's output and the trim gain at -30, 0, 27, 60 and 95 C, supply sensitivity at 27 C |
| bias blocks | an ideal IREF of 4 uA into the DAC bias, with one DAC unit on VBN and VBC | unit gain at the same temperatures, a unit's output conductance at 27 C, VBN and VBC at the corner's temperature |
| unit block | VBN and VBC held at those values | a unit's gm and its own drain noise at 100 kHz, at the corner's temperature |
| VBN noise | the trimmed core into the DAC bias, with the array at code 63, high range, as its load and IOUT held at 0.9 V | noise of VBN at 100 kHz, at the corner's temperature |

- **Equations.** ISUM = I_PTAT + I_CTAT1 + I_CTAT2, each the whole output of its generator.
  I_PTAT goes as T/R_high_po(T) times a quadratic, I_CTAT1 as a quadratic over R_high_po(T),
  and I_CTAT2 as T times a quadratic, each about 27 C. IREF is ISUM times
  39/68 x (53 + code)/18 times the trim gain, a unit carries IREF/2 times the unit gain, and
  IOUT is the number of units on. The noise adds each unit's own noise in power and the noise
  of VBN, through gm, in amplitude.
- **Gain window.** Both gains are 1 by design. The fitted gains lie within 0.06% of 1 at every
  corner. A design constant (68, 33, 18, 53 or the two diode units) enters a fitted gain and
  the model alike, so a wrong one would cancel at the bench's trim code. The model therefore
  uses a fitted gain only within 1% of 1 and holds it at the edge of that window beyond it.
  The window was 1.5% until the mirror copy went to 39 units, where one unit too many is
  2.6% and would have left err_pct near 1.1%.
- **Judged points.** The whole circuit is judged at code 32, high range, at -40, -15, 15, 45, 80
  and 105 C, none of which the fit uses. Full scale and `.noise` are taken at the corner's own
  temperature, as the noise row takes them.
- **Unit count.** A replica of one output unit on each gate net (KP and F for the PTAT output,
  Q and Y for the two CTAT outputs), counted in the design's units, is held against each
  generator's measured output. The figure `output_units_err_pct` gates nothing. It reads 18.9%
  with the PTAT loop unit's copy left out (tt, see Fault), and at most 0.0003% on the design.

Figures from the model bench in the CI run of commit daa5fd6, on the extracted core:

| Corner | err_pct | Worst point | TC, model / transistors | Noise, model / transistors | noise_err_pct | Trim gain | Unit gain |
|---|---|---|---|---|---|---|---|
| tt | 0.182 | +0.182% at 105 C | 32.2 / 9.5 ppm/C | 25.60 / 25.84 pA/rtHz | 0.95 | 1.00005 | 1.00046 |
| ss_cold | 0.175 | +0.175% at 105 C | 20.7 / 15.3 ppm/C | 24.89 / 25.51 pA/rtHz | 2.42 | 0.99977 | 1.00042 |
| ff_hot | 0.190 | +0.190% at 105 C | 55.4 / 29.8 ppm/C | 28.40 / 28.61 pA/rtHz | 0.73 | 1.00030 | 1.00052 |

The worst point lies 10 C beyond the fit at every corner. The TC is the box TC over the six
judged temperatures, so it differs from the tc row's. Since the nonlinear CTAT falls convex,
its quadratic fit bends the model's ends by up to 0.19%, which the box TC of a curve as flat
as 10 to 30 ppm/C magnifies.

- **Sensitivity.** On the block tables and the whole circuit's curve recorded at tt on
  commit e0a72d6 (`tests/cases/model_tt.json`, err_pct 0.18%), 5% on the PTAT or the linear
  CTAT output moves err_pct to 2.2 to 2.9%, 5% on the trim or unit gain (its output or its
  ideal drive) to 1.14 to 1.22%, and 5% on any trim constant or on the diode's unit count to
  3.1 to 4.4%. 5% less of the nonlinear CTAT reads 1.09%, but 5% more reads 0.99%: it carries
  about 15% of ISUM since its weight is 1/4, so the row cannot see 5% of it, and the test stays
  in as a listed miss (strict xfail). An earlier run with the laws taken out (no T, no R(T))
  read 0.33%, because the quadratics alone follow the generators within the range, so the row
  does not test the laws themselves.
- **Fault.** The trim mirror drawn with 40 mirror units instead of 39
  (tests/faults/trim_mirror_unit_added.patch) raises IREF by 2.6%. The trim search takes it
  back about two codes lower (14 to 13, 21 to 19 and 6 to 5). The fitted trim gain is 1.025
  to 1.026, the model holds it at 1.01, and err_pct reads 1.68, 1.64 and 1.72% at tt, ss_cold
  and ff_hot (faults of the CI run of commit daa5fd6). The fault with 34 units against 33 read
  1.69, 1.71 and 1.66% with the window at 1.5% (commit 3773137).
  The earlier fault, the PTAT loop unit's copy into ISUM left out, is no longer caught by this
  row. The block run measures the generator's real output, so the model follows the
  transistors (err_pct 0.18% at tt, model bench on that patch over commit 0db1852) and only
  the unit count figure and the TC (330 ppm/C over the judged points) move.
- **Cost.** In the CI run of commit daa5fd6 the bench took 291 CPU-s over the three corners,
  its own trim search included, and 218 CPU-s under its fault.

## Layout of the core

The core is drawn by `layout/ibias_core.tcl` from the kit's generator cells. Devices sit in
rows, each with its own guard ring and a metal1 strap along the ring bottoms. Gates and upper
resistor ends rise on metal2 into the channel above the row, sources, drains and lower ends
drop into the channel below, and every net runs on a metal3 track there. Series neighbours
are joined on metal1 and need no track. A net that spans channels, and every labelled net,
is joined by a metal4 column on the right. Matched groups are placed symmetrically with
dummies at the row ends.

- **Via enclosure.** With 0.26 um via1 pads KLayout and Magic both reported 0.085 um rules
  (m2.5, via.5a) at every stub. The pads are now 0.32 um.
- **Internal names.** signoff renames the extracted nets to the schematic's hierarchical names
  (xctat_nl_na), whatever the layout label says. Nets that benches reach are therefore nets
  of the core's own level (KP, SP, GKP and so on), and the nonlinear-CTAT loop, whose break
  point lies inside its cell, is broken at xctat_nl_na.
- **Area.** The rows are stacked in one column, so the core is about 500 by 1,900 um. The
  trim mirror's 104 units of four L = 20 um pfets take most of it. The follower added a
  row of 19 pair units, 18 cascodes and the four gates on F, about 3% of the area.
- **Wire loads.** The estimated wire loads of the trim mirror and of ISUM are gone, because the extraction
  carries the drawn wiring.

## Bench time

CPU seconds of each bench in the CI run of `.ci/run` on a clean clone of commit daa5fd6 (8
cores, empty HOME), summed over its runs (`python3 doc/bench_time.py build/signoff/ibias/spec`).
Each run folder holds its own user and system seconds: a command bench writes those of itself
and every ngspice run it waited for (`record_cpu` in benches/ibias_tb.py), and a plain deck
calls benches/ngspice_cpu.py from its last control line, which reads its ngspice process's
own. A post script's seconds are left out. Every bench now runs its own trim search, about
30 CPU-s a run at 27 C, where one shared search served seven benches before.

| Bench | Runs | CPU seconds |
|---|---|---|
| lin | 60 | 3,417 |
| tc | 23 | 1,057 |
| settle | 3 | 955 |
| function | 3 | 612 |
| line | 3 | 596 |
| fs | 23 | 408 |
| model | 3 | 291 |
| noise | 3 | 190 |
| trim | 3 | 166 |
| startup | 3 | 138 |
| loops | 3 | 122 |
| iq | 1 | 86 |
| All | 131 | 8,036 |

The whole run took 24.5 minutes of wall time and 9,399 CPU-s (user and system, from
`/usr/bin/time`), with the Python set-up, the tests, the layout, DRC, LVS, both extractions
and the four faults. The spec check of signoff/ibias.toml took 1,195 s of wall time and its
three faults 210 s. The core's own configuration took 136 s of DRC, 35 s of LVS, 30 s of
extraction, 160 s for its spec check (tc_core, 240 CPU-s over its three runs) and 83 s for its
layout fault, side by side with the first. The plan's 30 minutes are met with 18% to spare.
The run before, on commit 41cfcc3 with the same circuit, took 23.2 minutes and 8,810 CPU-s;
its plain decks reported ngspice's analysis clock, which left out most of each run (lin read
122 s for 60 runs), so its table is not repeated here.

Earlier runs, whose figures were wall spans of the run folders: commit d4765e2 took
22.9 minutes and 8,878 CPU-s with one shared trim search a corner, and commit 45b8b30 30.2
minutes and 11,823 CPU-s. The same benches took 17% longer in one run than in another on this
machine, so its own speed moves these figures by about as much as the margin left here. lin
is still the largest: every one of its 1,080 points steps gmin.

### Gmin stepping on every fresh point

Every fresh operating point of the extracted core takes dynamic gmin stepping, about 560
Newton iterations, and the benches solved one for each trim step, temperature, code and sink
voltage. We now solve fewer of them and solve each one faster:

- **Guessed points.** The loop nets (KP, SP, KL, SL, KN, SN, ISUM and the kick gates) carry a
  `.nodeset` from parameters, which `alterparam` and `reset` move to the voltages of the last
  solved point. At 27 C a later point then mostly converged in about 50 iterations (in the
  trim search, function's operating points and lin, all points but the first). Below about
  -10 C Newton failed even from the point's own solution and ngspice stepped gmin as before,
  and so did most points of line, which moves the supply and the range. After a guess reltol
  is 1e-5, because with the default a guessed IREF stopped 6e-5 short of the stepped point.
  Since the follower was drawn, no guessed point of the CI run of 45b8b30 converged without
  gmin stepping (Newton since the follower, below), and lin and trim no longer solve a guess
  op.
- **Checks.** Every guessed point of a command bench prints its loops. If one misses its law,
  or ngspice reports an error, the bench solves that run again from fresh points. lin and trim
  write the loops of every DC step, and their post scripts hold each of them.
- **KLU.** The command benches and trim now solve with KLU, as lin and the transients did,
  which takes about half the time of the default solver on the core. The noise analyses keep
  the default solver, because ngspice does not run them with KLU.
- **One trim search per corner, since removed.** The seven benches of the whole IP searched
  the same trim at 27 C, so for a while the search ran once for each corner and sample and the
  other benches read its log from `build/shared_runs/`. That let a bench print figures trimmed
  in another bench's run, or in a run left by an earlier command, so the shared log is gone and
  every bench runs its own search again (see Bench time).
- **Fewer runs.** tc steps its 16 temperatures in one run, the restored body following the
  parameter restore_temp, and line runs its three supplies in one run per temperature.

CPU seconds of each bench at tt, one corner, from `signoff sim signoff/ibias.toml BENCH
--corner tt --samples 0` on the extracted core, commit 288d1f8 before and cbf6fdf after.
tc_core is from signoff/ibias_core.toml. Each run includes about 25 s of Magic extraction,
and each bench of the whole IP searched its own trim, which in a full run only the first of
them does.

| Bench | Before | After |
|---|---|---|
| line | 497 | 257 |
| settle | 331 | 299 |
| function | 325 | 176 |
| tc | 236 | 99 |
| tc_core | 231 | 83 |
| model | 167 | 105 |
| fs | 167 | 106 |
| iq | 119 | 78 |
| trim | 119 | 79 |
| noise | 116 | 71 |
| lin | 110 | 52 |
| loops | 64 | 54 |
| startup | 61 | 61 |
| All | 2,544 | 1,519 |

lin with two mismatch samples took 181 s before and 73 s after. The transients of settle,
function, iq and startup are unchanged, and lin at ss_cold took 117 s both ways, because every
step there still needs gmin stepping. Every printed figure at tt agrees to its last digit,
except the figures of lin and trim that are small differences of currents. The currents
themselves agree within 1e-8 in lin and 6e-6 in trim. The low range's DNL moves from 9.40e-6
to 9.47e-6 LSB, and trim's largest step from 1.44937% to 1.44977%.

### Newton since the follower

Since the PTAT output follower was drawn, no operating point of the circuit converges without
gmin stepping. In the CI run of 45b8b30 every DC analysis of lin, tc, line, model, trim and
function stepped gmin, also the points that started from the last point's loop nets and, in a
DC sweep, from the last point's solution; lin's 18 points a run took 85 s on average. Runs made
to find the cause and a cure, one ngspice process each, on decks that signoff wrote (lin at
ss_cold sample 1 on the extracted core, 71 s, unless said):

- **Where.** A DC sweep of a source that drives nothing steps gmin at every point, also at 27
  C: Newton does not converge from the point's own solution. At -40 C the extracted core alone,
  the schematic core without start-up and trim, and each generator alone on the schematic do
  the same; the PTAT generator without its follower converges at the first try. A cut of the
  follower alone (MN3, MCN3, MP3, MCP3, MF, MCF, MFO, MCFO, MCC, R3 and its diode between fixed
  SENSE and KICK voltages, ss) fails at -40 and 27 C, and still with an ideal 500 kohm for R3
  and without the cascodes, but converges at 100 C and with SENSE at 0.7 V (1.7 uA). It follows
  the follower's low-current operating point, not one device.
- **Settings that did not help.** itl2 = 1000 (every point still stepped, slower), the default
  reltol, gshunt of 1e-12 and 1e-14 (every point still stepped, and the loop currents moved by
  up to 2e-4), gminfactor 30 alone, static gmin stepping (gminsteps 3 and 6: each failed over
  to source stepping), and the transient operating point (gminsteps = 0 and srcsteps = 0),
  which finished on points with the PTAT loop 44% off.
- **A transient through the codes.** 1,000 s a code at steps of 100 s took 40.8 s for four
  codes, against 22.5 s as DC points, and left the output up to 2e-5 off. Not used.
- **Nodesets on every node.** From nodesets on every node of the last solution an operating
  point converges in 4 iterations on the follower cut, and in 7 to 25 on the whole lin deck
  (308 for its 16 points). But in every iteration where the nodesets hold, ngspice's CKTload
  clears each nodeset's row by looking up every node of the circuit (in its source; the profile
  of that run spent 46% of its time in one such loop), so an iteration took 57 to 81 ms instead
  of about 4, and the 16 points took 26 s. A deck bench also cannot name the extracted nodes
  before a first run. Not used.
- **What is used.** noopiter sends every point straight to gmin stepping, without the plain try
  of up to 100 iterations that fails anyway, and itl2 = 20 ends each DC point's failing try
  from the last point sooner and bounds each gmin step. The lin deck took 38.9 s, and 33.5 s
  without its guess op, which no later point used any more; every current agrees with the 71 s
  run within 2e-9. Beside noopiter, gminfactor 30, 100 or 1,000 and itl2 of 15 or 30 gave 33 to
  60 s on the same deck; gminfactor 30 with itl2 = 20 was the fastest there but slower than
  itl2 = 20 alone on lin at tt and ff_hot and on function's operating points, the path of
  dynamic gmin stepping changing from deck to deck, so the plain ngspice step factor is kept.

Every deck of operating points now takes `.option noopiter itl2=20`: lin, trim and the DC decks
of the command benches (`DC_OPTIONS` in `benches/ibias_tb.py`). The transients do not: their
supply starts at 0 V or their first point converged. lin and trim no longer solve a guess op.
On d4765e2, `signoff sim signoff/ibias.toml tc line fs model trim loops noise --corner ss_cold
--samples 0` gave every figure equal to the CI run of 45b8b30 to its last printed digit, and
lin over two mismatch samples at ss_cold gave the same figures (its sum checks moved by less
than 2e-7 LSB) in 91 s of run folders against 152 s on 59eb6b5.

## Simulator

- **Temperature steps inside one run.** In a control loop, `set temp` changed nothing, and
  `option temp` placed before `reset` was undone by it. `reset` must come first. tc and the
  model step temperature that way, the restored body following a parameter that `alterparam`
  moves, and read the same currents as one run per temperature.
- **Mismatch draws follow the netlist order.** A debug deck that added a probe device drew
  different mismatch from the bench it copied, and at first looked like a second operating
  point. Mismatch samples are compared only through the signoff benches.
- **Stray operating points.** Sweeping temperature with `reset` and `op` in one run now and
  then converged to a point with 130 to 250 uA in one loop (for example at 40 C in an
  ff sweep). A fresh run at that temperature, a `.nodeset` pushed toward it and a power-up
  transient all find the normal point. Every bench checks each loop's replica current against
  its design value at every point, and a run whose guessed point misses is solved again from
  fresh points.
- **Six digits from echo.** `echo` of a vector prints six significant digits, too few for DNL
  with nominal devices (about 1e-5 LSB). The curves bench prints its bit currents with ten.
