# wakeful-ibias

A programmable bias-current DAC on SKY130 for the receive chain of a sub-GHz transceiver. A
curvature-compensated current reference, trimmed once at 27 C with five bits, feeds a 6-bit
binary-weighted cascoded NMOS current DAC with two ranges: 2 uA per LSB (126 uA full scale) and
16 uA per LSB (1.008 mA full scale). The output sinks current. Supply is 1.62 to 1.98 V and the
temperature range is -40 to 105 C. All pins are static.

```
  VDD 1.62..1.98 V
  +-------------------------- ibias_core ---------------------------+
  |  ibias_ptat ------ a*I_PTAT --+                                  |
  |  ibias_ctat_lin -- I_CTAT1 ---+-- ISUM --> ibias_trim -- IREF ---+--> ibias_dac_bias --VBN,VBC--> ibias_dac --> IOUT
  |  ibias_ctat_nl --- c*I_CTAT2 -+            T4..T0      4 uA      |    diode, RC filter            D5..D0, RNG  (sink)
  |  ibias_startup (one kick for each self-biased loop)              |
  +-----------------------------------------------------------------+
```

The reference adds a PTAT current (a beta multiplier whose pair runs in weak inversion with
K = 8, on res_xhigh_po), a linear CTAT current (the VSG of a weak-inversion pfet diode across a
res_high_po resistor, biased by a Widlar loop) and a nonlinear CTAT current (the difference of
two subthreshold nfets that copy one diode, so that mobility and threshold cancel). PTAT plus
linear CTAT bends one way and PTAT plus nonlinear CTAT bends the other, and the weights are
unit counts and resistor lengths chosen so that the sum is flat to second order. The technique
follows "67ppm/°C, 66nA PVT Invariant Curvature Compensated Current Reference for Ultra-Low
Power Applications" (sections II.A to II.D).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IOUT | output, sink | code times LSB, compliance 0.5 to 1.6 V |
| D5..D0 | static input | DAC code |
| RNG | static input | 1 selects 16 uA per LSB, 0 selects 2 uA per LSB |
| T4..T0 | static input | trim code, IREF proportional to (53 + code)/68 |

## Results

Figures come from the CI run of `.ci/run` on a clean clone of commit d6977ef, with the empty
HOME that CI has. The reference core is simulated from Magic's extraction of its layout and
the DAC bias and array from their schematic netlists; the res_xhigh_po body TC (and, in noise,
its body noise) is restored from its model card. No figure comes from the model, which is not
built yet. `signoff run signoff/ibias.toml` ended SIGNOFF OPEN with the row `model` as its only
failing item, and `signoff run signoff/ibias_core.toml` ended SIGNOFF PASS (DRC, LVS and
tc_core on the extracted core). All three planted faults were caught.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function: worst code error | at most 7% | 0.36% | 0.75% | 1.70% | function |
| tc_ref: box TC of IREF, -40 to 105 C | at most 300 ppm/C | 52.3 | 128.8 | 160.0 | tc |
| tc_ref_mismatch: worst of 20 samples | at most 300 ppm/C | 168.4 | | | tc |
| tc_core: core alone into the bias diode | at most 300 ppm/C | 52.3 | 128.8 | 160.0 | tc_core |
| fs_low at -40, 27, 105 C | 117.18 to 134.82 uA | 125.5 to 126.4 | 124.4 to 126.1 | 124.5 to 127.5 | fs |
| fs_high at -40, 27, 105 C | 937.44 to 1078.56 uA | 1004 to 1011 | 995 to 1009 | 996 to 1020 | fs |
| untrimmed full scale (reported) | none | -1.6% | -9.5% | +10.6% | fs |
| untrimmed spread over 20 samples (reported) | none | sigma/mean 1.67% | | | fs |
| DNL, low and high range, worst of 20 samples | at most 0.5 LSB | 0.086, 0.022 | 0.109, 0.027 | 0.067, 0.017 | lin |
| INL, low and high range, worst of 20 samples | at most 1 LSB | 0.043, 0.015 | 0.055, 0.019 | 0.034, 0.012 | lin |
| noise at 100 kHz, 1.008 mA | at most 40 pA/rtHz (stretch 25) | 25.9 | 25.6 | 28.8 | noise |
| line_low, line_high (worst temperature) | at most 1.5% | 0.29%, 0.29% | 0.28%, 0.28% | 0.30%, 0.31% | line |
| settle_ramp (high code 63, low code 1) | at most 1000 us | 412, 493 | 612, 719 | 261, 330 | settle |
| settle_range (both directions) | at most 1000 us | 314, 328 | 438, 451 | 227, 239 | settle |
| iq, high range, codes 0, 32, 63 | at most 50 uA (tt) | 17.3 uA | | | iq |
| trim span down, up; largest step | 20%, 20%; 1.5% | 22.5%, 21.1%; 1.41% | 22.5%, 21.1%; 1.41% | 22.5%, 21.1%; 1.41% | trim |
| startup, 10 us and 1 ms ramps | at least 90% | 99.99% | 99.99% | 100.0% | startup |
| loop_margin | at least 6 dB | 8.82 dB | 8.68 dB | 8.86 dB | loops |
| model against transistors | at most 1% | not built | | | model |
| area of the drawn core (reported) | none | 966,040 um2 | | | ibias_core |

The stretch goals are missed: the TC reaches 160 ppm/C at ff_hot against 150, and the noise
is 25.6 to 28.8 pA/rtHz against 25. Outside CI, the crossings (`doc/crossings.md`) show the TC
at 656 ppm/C with the two resistor sheets at opposite kit limits, and the trim with no step to
spare for fast devices with high resistors. These stand in `signoff/pending` with the row
`model`, the datasheet, the yield at the crossings and the CI time (35.8 minutes and about
13,000 CPU-s against 30 minutes and 10,000). The layout of the core is in
`doc/ibias_core_layout.png`.

## Use

Two commands do all the set-up on a fresh machine of this kind:

```
make          # netlists the leaves, draws the core and runs every bench at typical
make check    # the tests, then signoff run on every configuration in signoff/
```

`make check` is what `.ci/run` calls. It needs the project's sign-off tool, `signoff`, which is
installed on the machine and not part of this project. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Runs too long for CI are make targets whose results are recorded in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make layout` | `layout/ibias_core.tcl` in Magic, into `build/layout/ibias_core.gds` | `doc/ibias_core_layout.png` (`make doc/ibias_core_layout.png` with KLayout's Python) |
| `make crossings` | startup, trim, loops and fs at the crossings of the ranges; tc and fs with the two resistor sheets apart | `doc/crossings.md` |
| `make trim-mismatch` | the trim search over 20 mismatch samples at ss_cold and ff_hot | `doc/trim_mismatch.md` |
| `make lin-sweep CORNER=tt` | the full code sweep of both ranges | build/lin_sweep.txt |
| `make mc` | the lin deck over 20 mismatch samples at tt, ss_cold and ff_hot on the schematic, then the linearity model over 10,000 samples per corner and range | `doc/monte_carlo.md` |
| `make generators` | each generator's output against supply and temperature | `doc/design_notes.md` |
| `make curves` | the curves bench at tt, ss_cold and ff_hot on the extracted core, plotted by `doc/plot_curves.py` | `doc/curves.md` and its six plots |

Other tools used: ngspice, xschem, Magic, netgen, KLayout and the sky130A PDK under
`$PDK_ROOT`, and Python 3 with the packages in `requirements.txt`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and symbols; `generate_ibias_dac.py` and `generate_ibias_trim.py` type out the DAC array and trim mirror schematics |
| spice/ | hand-written `ibias_core` and `ibias_top` |
| layout/ | `ibias_core.tcl`, the Magic script that draws the core |
| benches/ | ngspice decks and command benches, the measurement code they use, and `records.toml` for the runs outside CI |
| tests/ | tests of the measurement code; `faults/` holds the planted faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | design review, design notes, crossings, trim search over mismatch, datasheet curves, layout picture |
