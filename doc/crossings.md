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

The runs were made with `make crossings JOBS="-j 2"`, which runs

```
signoff sim benches/records.toml startup trim loops fs --corner ss_cold,ff_hot_low_supply,ss_rc_low_cold,ss_rc_low_hot,ff_rc_high_cold,ff_rc_high_hot --samples 0 -j 2 --out build/crossings
signoff sim benches/records.toml tc fs --corner tt_xhigh_low,tt_xhigh_high --samples 0 -j 2 --out build/crossings_ratio
```

The first command ran on commit 62d0a9a, before the off pfet that clamps the nonlinear CTAT's
sense node was added in 9600f7e; that device carries no current at these points. The second
ran on 9600f7e. After the trim mirror was changed to 68 input units and 53 fixed outputs
(commit e931dd8), trim and fs were run again at the six crossings with

```
signoff sim benches/records.toml trim fs --corner ff_rc_high_hot,ss_rc_low_hot --samples 0 -j 2
signoff sim benches/records.toml trim fs --corner ss_cold,ff_hot_low_supply,ss_rc_low_cold,ff_rc_high_cold --samples 0 -j 2
```

and their columns below are from those runs. The trim does not act on the generators, the
start-up or the loops, so startup and loops were not run again.

## Results

| Crossing | startup: smallest loop at probe, release points (PTAT, linear, nonlinear) | trim: span down, up, largest step | loops: smallest margin | fs: untrimmed, trim code, full scale over -40 to 105 C |
|---|---|---|---|---|
| ss_cold | 99.99%; 61.3, 68.2, 56.4% | 23.2%, 21.7%, 1.45% | 8.68 dB | -8.1%, code 22; 124.9 to 126.6 uA, 999 to 1013 uA |
| ff_hot_low_supply | 100.0%; 63.2, 67.3, 58.2% | 23.2%, 21.7%, 1.45% | 8.85 dB | +12.2%, code 8; 123.7 to 126.6 uA, 990 to 1013 uA |
| ss_rc_low_cold | 99.995%; 63.5, 68.3, 59.9% (rerun, see below) | 23.2%, 21.7%, 1.45% | 8.54 dB | +23.1%, code 3; 125.6 to 125.8 uA, 1005 to 1006 uA |
| ss_rc_low_hot | 100.0%; 63.6, 67.6, 59.3% | 23.2%, 21.7%, 1.45% | 8.76 dB | as ss_rc_low_cold |
| ff_rc_high_cold | 99.99%; 62.7, 70.2, 56.5% | 23.2%, 21.7%, 1.45% | 8.75 dB | -16.4%, code 30; 126.6 to 127.9 uA, 1013 to 1023 uA |
| ff_rc_high_hot | 99.99%; 62.6, 68.5, 56.9% | 23.2%, 21.7%, 1.45% | 9.02 dB | as ff_rc_high_cold |

The fs bench trims at 27 C and reads both ranges at -40, 27 and 105 C whatever the corner's
temperature, so the cold and hot rows of one process and sheet pair are the same run twice.
Every full scale stays inside 7% of its target at every crossing, and every start-up release
lies between 50 and 80% of its loop's current. The trim search ends on codes 3 to 30, so
every crossing is trimmed with at least one step to spare.

At the two sheet-ratio crossings (tc and fs, trimmed at 27 C with nominal devices, run on
commit 9600f7e with the earlier trim of 71 input units and 55 fixed outputs, not run again):

| Crossing | tc of IREF, -40 to 105 C | untrimmed, trim code | full scale over -40 to 105 C |
|---|---|---|---|
| tt_xhigh_low | 655.8 ppm/C | -7.4%, code 22 | 122.2 to 134.3 uA, 977 to 1074 uA |
| tt_xhigh_high | 585.0 ppm/C | +14.2%, code 7 | 119.3 to 129.9 uA, 954 to 1039 uA |

## Yield with mismatch

`make crossing-yield JOBS="-j 2"` ran the trim search over 20 fixed-seed mismatch samples at
ss_rc_low_hot, ff_rc_high_hot and ff_hot_low_supply on commit 9e77b4e, on the schematic
netlists (mismatch moves no wiring). These are the crossings whose 27 C point differs, and the
trim is made at 27 C. All 60 samples reach both full scales within 7% at -40, 27 and 105 C
(987 to 1032 uA and 123.4 to 129.0 uA). Two samples need an end code of the trim, so they
have no step to spare: sample 13 of ss_rc_low_hot reads +31.4% untrimmed and trims to code 0,
and sample 12 of ff_rc_high_hot reads -17.5% and trims to code 31. `doc/crossing_yield.md` lists every sample.

## Misses

- **TC with the sheets apart.** The PTAT current runs on res_xhigh_po and both CTAT currents on
  res_high_po, so a shift of one sheet against the other changes the weights of the sum and
  tilts it. With the sheets at opposite kit limits the box TC reaches 656 and 585 ppm/C
  against 300, while the full scale stays inside 7% (1074 uA at worst against 1078.6). The
  plan's remedy, taking the PTAT output as the pair's delta-VGS across a res_high_po so that
  the xhigh value sets only the loop current, was tried on a patched schematic netlist and
  gives 180 and 288 ppm/C there, with 76.5, 129.9 and 110.8 ppm/C at tt, ss_cold and ff_hot
  (design notes, Resistor sheets apart). It is not yet drawn, so this case stands in
  `signoff/pending` as `crossing-resistor-ratio`.

- **Trim reach at ff_rc_high, mended.** With 71 input units and 55 fixed outputs, fast
  devices with high resistors read -17.6% untrimmed and the search ended on code 11111 with
  no step to spare. A unit of 1/68 with 52 fixed outputs still ended on code 11111. With 53
  fixed outputs the same crossing reads -16.4% at code 10000 and trims to code 30.
- **startup at ss_rc_low_cold, mended.** The bench first stopped at its alive check before the
  ramps: the PTAT loop carried 0.163 uA at the intended operating point against its law of
  0.113 uA, 45% over the 30% window, because the law followed temperature and not the sheet
  corner. Every loop law now takes the sheet of the run's own resistor corner from the kit
  header, and `signoff sim benches/records.toml startup --corner ss_rc_low_cold --samples 0`
  on commit ed2be05 gives the row above.
- **trim at ss_rc_low_hot, mended.** The trim deck is a plain deck without the restored body
  TC, and at 105 C IREF at code 10000 read 5.10 uA, 27.5% above 4 uA, outside the deck's 25%
  alive window around the trimmed target. The deck now holds each loop's replica current to
  its unrestored law at the run's resistor corner instead, and gives the row above.
