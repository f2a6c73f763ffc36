# Crossings

The signoff corners pair slow devices with high resistors and fast devices with low ones, and
the reference goes as 1/R, so at those corners the two effects oppose each other. The
crossings below put them together, and move the supply and temperature to the ends that the
specification's ranges allow. Each block's shortest bench ran once at each crossing, on the
extracted core with the DAC bias and array from their schematics. The runs are outside CI.

| Crossing | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 105 C | low |
| ss_rc_low_cold | ss | 1.62 V | -40 C | low |
| ss_rc_low_hot | ss | 1.62 V | 105 C | low |
| ff_rc_high_cold | ff | 1.98 V | -40 C | high |
| ff_rc_high_hot | ff | 1.98 V | 105 C | high |

The kit's corners move the res_xhigh_po and res_high_po sheets together, so twelve more
crossings move them apart. Each scales every res_xhigh_po body through its length, with the
device corner's resistors nominal, and restores the body TC with tc1 at the crossing's own
xhigh sheet (corner parameters `xhigh_sheet_scale` and `xhigh_sheet`). Each runs with tt
devices at 1.8 V, ss devices at 1.62 V and ff devices at 1.98 V (tt_, ss_ and ff_ in the
names), trimmed at 27 C.

| Crossing | xhigh scale | xhigh sheet | Case |
|---|---|---|---|
| *_xhigh_low | 0.85 | 1700 ohm/sq | xhigh alone at its low kit limit |
| *_xhigh_high | 1.15 | 2300 ohm/sq | xhigh alone at its high kit limit |
| *_apart_low | 0.747 | 1700 ohm/sq | the ratio of 1700 to 370 ohm/sq, res_high_po nominal |
| *_apart_high | 1.35 | 2300 ohm/sq | the ratio of 2300 to 277 ohm/sq, res_high_po nominal |

`make crossings JOBS="-j 6"` ran on commit a219f05, on the extracted core with the DAC bias
and array from their schematics:

```
signoff sim benches/records.toml startup trim loops fs --corner ss_cold,ff_hot_low_supply,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot --samples 0 -j 6 --out build/crossings
signoff sim benches/records.toml tc fs --corner tt_xhigh_low,tt_xhigh_high,tt_apart_low,tt_apart_high,ss_xhigh_low,ss_xhigh_high,ss_apart_low,ss_apart_high,ff_xhigh_low,ff_xhigh_high,ff_apart_low,ff_apart_high --samples 0 -j 6 --out build/crossings_ratio
```

Every row of both ended met, the sheet rows (at most 250 ppm/C with xhigh alone at its limit,
at most 300 with both sheets apart) among them.

## Results

| Crossing | startup: smallest loop at probe; release points (PTAT, linear, nonlinear) | trim: span down, up, largest step | loops: smallest margin, follower margin | fs: untrimmed, trim code; full scale over -40 to 105 C |
|---|---|---|---|---|
| ss_cold | 100.00%; 59.9%, 68.2%, none | 23.19%, 21.74%, 1.45% | 8.68 dB, 72.4 deg | -7.0%, code 21; 125.5 to 125.7 uA, 1004 to 1006 uA |
| ff_hot_low_supply | 100.00%; 62.3%, 67.3%, none | 23.18%, 21.73%, 1.45% | 8.85 dB, 73.5 deg | +16.1%, code 6; 124.8 to 125.4 uA, 999 to 1003 uA |
| ss_rc_low_cold | 100.00%; 62.4%, 68.3%, none | 23.19%, 21.74%, 1.45% | 8.54 dB, 73.4 deg | +25.5%, code 2; 125.9 to 126.2 uA, 1007 to 1009 uA |
| ss_rc_low_hot | 100.00%; 62.7%, 67.6%, none | 23.18%, 21.73%, 1.45% | 8.76 dB, 73.6 deg | as ss_rc_low_cold |
| ff_rc_high_cold | 100.00%; 61.4%, 70.2%, none | 23.19%, 21.74%, 1.45% | 8.75 dB, 72.5 deg | -14.0%, code 27; 125.7 to 125.8 uA, 1005 to 1007 uA |
| ff_rc_high_hot | 100.00%; 61.5%, 68.5%, none | 23.18%, 21.73%, 1.45% | 9.02 dB, 72.7 deg | as ff_rc_high_cold |

The fs bench trims at 27 C and reads both ranges at -40, 27 and 105 C whatever the corner's
temperature, so the cold and hot rows of one process and sheet pair are the same run twice.
Every full scale stays inside 7% of its target, and the trim search ends on codes 2 to 27,
with at least two steps to spare. The PTAT and linear-CTAT kicks release between 59.9 and
70.2% of their loops' current. The nonlinear-CTAT loop shows no release point: its diode
also carries a copy of the linear CTAT, so SENSE stays up while the bench's load drags the
loop down, and the loop has no zero-current state of its own once the linear CTAT runs
(design notes, Nonlinear CTAT on one sheet). Every loop is at 100% at its probe.

At the sheet crossings (tc and fs, trimmed at 27 C):

| Crossing | tc of IREF, -40 to 105 C (core trim code) | fs: untrimmed, trim code; full scale over -40 to 105 C |
|---|---|---|
| tt_xhigh_low | 8.7 ppm/C (14) | +2.7%, code 14; 125.7 to 125.8 uA, 1006 to 1007 uA |
| tt_xhigh_high | 11.1 ppm/C (15) | +2.1%, code 15; 126.7 to 126.9 uA, 1014 to 1015 uA |
| tt_apart_low | 11.5 ppm/C (14) | +3.0%, code 14; 126.1 to 126.2 uA, 1008 to 1010 uA |
| tt_apart_high | 10.4 ppm/C (15) | +1.8%, code 15; 126.3 to 126.5 uA, 1011 to 1012 uA |
| ss_xhigh_low | 6.1 ppm/C (12) | +6.8%, code 12; 126.6 to 126.7 uA, 1013 to 1014 uA |
| ss_xhigh_high | 4.8 ppm/C (12) | +6.1%, code 12; 125.9 uA, 1007 uA |
| ss_apart_low | 5.2 ppm/C (11) | +7.1%, code 11; 125.0 to 125.1 uA, 1000 to 1001 uA |
| ss_apart_high | 4.8 ppm/C (12) | +5.8%, code 12; 125.5 uA, 1004 uA |
| ff_xhigh_low | 14.9 ppm/C (17) | -1.3%, code 17; 126.3 to 126.5 uA, 1010 to 1012 uA |
| ff_xhigh_high | 17.9 ppm/C (17) | -1.9%, code 17; 125.4 to 125.7 uA, 1003 to 1006 uA |
| ff_apart_low | 17.5 ppm/C (17) | -1.0%, code 17; 126.6 to 126.9 uA, 1013 to 1015 uA |
| ff_apart_high | 17.4 ppm/C (18) | -2.2%, code 18; 126.8 to 127.1 uA, 1014 to 1017 uA |

Every resistor that sets a weight of the sum is res_high_po. In the reference the xhigh sheet
sets only the PTAT loop's own current (R1), which the follower takes out of the PTAT output;
the pair's delta-VGS still moves a little with the current density. Over the four sheet
crossings of each device corner, with res_high_po nominal, the TC moves by at most 3 ppm/C;
with res_high_po itself at a kit limit it moves further. The core before (commit c728f6f)
read 341.6 ppm/C at tt_apart_high.

## Yield with mismatch

`make crossing-yield JOBS="-j 5"` ran the trim search over 20 fixed-seed mismatch samples at
ss_rc_low_hot, ff_rc_high_hot and ff_hot_low_supply on commit 0d31ffd, on the schematic
netlists (mismatch moves no wiring). These are the crossings whose 27 C point differs, and the
trim is made at 27 C. All 60 samples reach both full scales within 7% at -40, 27 and 105 C
(982 to 1016 uA and 122.8 to 127.1 uA). Five samples of ss_rc_low_hot read +29.0 to +30.4%
untrimmed and trim to code 0, so they have no step to spare; the other samples end on codes
1 to 3 there, 5 to 8 at ff_hot_low_supply and 25 to 30 at ff_rc_high_hot.
`doc/crossing_yield.md` lists every sample.

## Misses

None in the last run. These were found and mended on the way:

- **TC card at the wrong sheet, and the nonlinear CTAT on two sheets, mended.** The sheet
  crossings scaled the xhigh bodies but restored their TC with tc1 at 2000 ohm/sq. With tc1
  at the crossing's own sheet the extracted core of commit c728f6f read 341.6 ppm/C at
  tt_apart_high, against 300, because the nonlinear CTAT's exponent was ln(8)*RD/RN with RD
  on res_xhigh_po. RD is now res_high_po and carries a copy of the linear CTAT as well (design
  notes, Nonlinear CTAT on one sheet), which gives the rows above.
- **TC with the sheets apart, mended.** While the PTAT output ran on res_xhigh_po and both
  CTAT currents on res_high_po, a shift of one sheet against the other changed the weights of
  the sum and tilted it: 656 and 585 ppm/C on the extracted core (commit 9600f7e) against 300.
  The PTAT output became the pair's delta-VGS across a res_high_po (design notes, Resistor
  sheets apart), which gave 190.7 and 269.6 ppm/C (commit 0d31ffd).
- **Trim reach at ff_rc_high, mended twice.** With 71 input units and 55 fixed outputs, fast
  devices with high resistors read -17.6% untrimmed and the search ended on code 11111 with
  no step to spare. With 53 fixed outputs of 1/68 the crossing trimmed to code 30. With the
  new PTAT output and a copy of 32 mirror units it read -17.7% and ended on code 31 again,
  so the copy went to 33 units, which moved every untrimmed figure up by 3.1%. With the
  nonlinear CTAT on one sheet ISUM fell by about 15%, and the copy has 39 units.
- **fs at ss_rc_low_hot, mended.** With 33 mirror units the fs bench stopped before the trim:
  the untrimmed full scale read +25.4%, outside the bench's alive window of 25%, while the
  trim corrects up to +30.2%. The bench now holds the untrimmed figure to the trim's reach
  (-17.9% to +30.2%) and the search ends on code 2.
- **loops at ff_rc_high_cold, mended.** Broken at its gates by a DC source at the closed-loop
  voltage, the follower's loop (about 80 dB of DC gain) left F at 0.24 V against 0.76 V, so
  the bench stopped. The follower is now broken for AC only, through 1e15 H and 1e15 F.
- **startup at ss_rc_low_cold, mended.** The bench first stopped at its alive check before the
  ramps: the PTAT loop carried 0.163 uA at the intended operating point against its law of
  0.113 uA, 45% over the 30% window, because the law followed temperature and not the sheet
  corner. Every loop law now takes the sheet of the run's own resistor corner from the kit
  header.
- **trim at ss_rc_low_hot, mended.** The trim deck is a plain deck without the restored body
  TC, and at 105 C IREF at code 10000 read 5.10 uA, 27.5% above 4 uA, outside the deck's 25%
  alive window around the trimmed target. The deck now holds each loop's replica current to
  its unrestored law at the run's resistor corner instead.
