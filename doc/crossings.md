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
| tt_xhigh_low | tt | 1.8 V | 27 C | res_xhigh_po sheet scaled by 0.747 against res_high_po |
| tt_xhigh_high | tt | 1.8 V | 27 C | res_xhigh_po sheet scaled by 1.35 against res_high_po |

The last two put the two resistor sheets at opposite kit limits (1700 against 370 ohm/sq and
2300 against 277 ohm/sq) with nominal devices. The kit's corners move both sheets together,
so the benches scale every res_xhigh_po body through its length instead (the corner parameter
`xhigh_sheet_scale`).

The runs were made with `make crossings JOBS="-j 5"` on commit 0d31ffd, which runs

```
signoff sim benches/records.toml startup trim loops fs --corner ss_cold,ff_hot_low_supply,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot --samples 0 -j 5 --out build/crossings
signoff sim benches/records.toml tc fs --corner tt_xhigh_low,tt_xhigh_high --samples 0 -j 5 --out build/crossings_ratio
```

and every row of both ended met.

## Results

| Crossing | startup: smallest loop at probe, release points (PTAT, linear, nonlinear) | trim: span down, up, largest step | loops: smallest margin, follower margin | fs: untrimmed, trim code, full scale over -40 to 105 C |
|---|---|---|---|---|
| ss_cold | 99.99%; 60.0, 68.2, 56.3% | 23.2%, 21.7%, 1.45% | 8.68 dB, 72.0 deg | -6.5%, code 21; 124.2 to 126.2 uA, 993 to 1009 uA |
| ff_hot_low_supply | 100.0%; 62.3, 67.3, 58.2% | 23.2%, 21.7%, 1.45% | 8.85 dB, 73.2 deg | +14.0%, code 8; 124.8 to 126.9 uA, 998 to 1015 uA |
| ss_rc_low_cold | 100.0%; 62.4, 68.3, 59.7% | 23.2%, 21.7%, 1.45% | 8.54 dB, 72.9 deg | +25.4%, code 2; 124.2 to 125.9 uA, 994 to 1007 uA |
| ss_rc_low_hot | 100.0%; 62.7, 67.6, 59.7% | 23.2%, 21.7%, 1.45% | 8.76 dB, 73.3 deg | as ss_rc_low_cold |
| ff_rc_high_cold | 99.99%; 61.4, 70.2, 56.4% | 23.2%, 21.7%, 1.45% | 8.75 dB, 72.1 deg | -15.2%, code 28; 124.3 to 125.6 uA, 994 to 1004 uA |
| ff_rc_high_hot | 99.99%; 61.5, 68.5, 56.4% | 23.2%, 21.7%, 1.45% | 9.02 dB, 72.5 deg | as ff_rc_high_cold |

The fs bench trims at 27 C and reads both ranges at -40, 27 and 105 C whatever the corner's
temperature, so the cold and hot rows of one process and sheet pair are the same run twice.
Every full scale stays inside 7% of its target at every crossing, and every start-up release
lies between 50 and 80% of its loop's current. The trim search ends on codes 2 to 28, so
every crossing is trimmed with at least two steps to spare.

At the two sheet-ratio crossings (tc and fs, trimmed at 27 C with nominal devices):

| Crossing | tc of IREF, -40 to 105 C | untrimmed, trim code | full scale over -40 to 105 C |
|---|---|---|---|
| tt_xhigh_low | 190.7 ppm/C | -7.1%, code 21 | 122.9 to 126.4 uA, 983 to 1011 uA |
| tt_xhigh_high | 269.6 ppm/C | +16.4%, code 6 | 121.5 to 126.1 uA, 972 to 1009 uA |

The PTAT output is taken across a res_high_po, so the xhigh sheet sets only the PTAT loop's
own current. The nonlinear CTAT still follows the ratio, because its exponent is
I1*RD/(n*VT) with RD on res_xhigh_po and I1 set by res_high_po: the cell draws its curvature
from the two sheets' TCs. We take that to be what is left, though no run has split it out.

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

- **TC with the sheets apart, mended.** While the PTAT output ran on res_xhigh_po and both
  CTAT currents on res_high_po, a shift of one sheet against the other changed the weights of
  the sum and tilted it: 656 and 585 ppm/C on the extracted core (commit 9600f7e) against 300.
  The PTAT output is now the pair's delta-VGS across a res_high_po (design notes, Resistor
  sheets apart), which gives the rows above.
- **Trim reach at ff_rc_high, mended twice.** With 71 input units and 55 fixed outputs, fast
  devices with high resistors read -17.6% untrimmed and the search ended on code 11111 with
  no step to spare. With 53 fixed outputs of 1/68 the crossing trimmed to code 30. With the
  new PTAT output and a copy of 32 mirror units it read -17.7% and ended on code 31 again,
  so the copy now has 33 units, which moves every untrimmed figure up by 3.1%.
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
