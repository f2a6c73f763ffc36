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
| T4..T0 | static input | trim code, IREF proportional to (55 + code)/71 |

## Results

Figures are from ngspice on the schematic netlists, with the res_xhigh_po body TC restored
from its model card, from the bench named in the last column. The tt, ss_cold and ff_hot
columns come from `signoff run signoff/ibias.toml` on the tree before the generators were
cascoded. A figure marked * comes from `signoff sim signoff/ibias.toml BENCH --corner C
--samples 0` on the tree before the nonlinear CTAT was redesigned, and one marked † comes from
the same command on this tree. No figure comes from an extracted layout or from the model, because
neither exists yet. Every unmet row is listed in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function: worst code error | at most 7% | 0.088% | 2.05% | 2.58% | function |
| tc_ref: box TC of IREF, -40 to 105 C | at most 300 ppm/C | 44.5 † | 155.0 † | 131.1 † | tc |
| tc_ref_mismatch: worst of 20 samples | at most 300 ppm/C | 168.7 over the 18 samples that finish, 2 stop on an xhigh overflow †, missed | | | tc |
| fs_low at -40, 27, 105 C | 117.18 to 134.82 uA | 125.9 to 126.2 † | 124.4 to 126.7 † | 124.7 to 127.1 † | fs |
| fs_high at -40, 27, 105 C | 937.44 to 1078.56 uA | 1007.5 to 1009.8 † | 995.4 to 1013.8 † | 997.4 to 1016.5 † | fs |
| untrimmed full scale (reported) | none | -0.04% † | -8.0% † | +12.3% † | fs |
| untrimmed full scale, sigma/mean over 20 samples (reported) | none | 2.13% † | | | fs |
| noise at 100 kHz, 1.008 mA | at most 40 pA/rtHz | 34.1 | 29.8 | 42.1, missed | noise |
| settle_ramp (high code 63, low code 1) | at most 1000 us | 500, 534 | output 7.3% low at 1.5 ms, missed | 332, 358 | settle |
| settle_range (both directions) | at most 1000 us | 230, 234 | 328, 339 * | 162, 188 * | settle |
| line_low, line_high (worst temperature) | at most 1.5% | 0.30%, 0.30% † | 0.29%, 0.30% † | 0.31%, 0.31% † | line |
| iq, high range, codes 0, 32, 63 | at most 50 uA (tt) | 18.8 uA | | | iq |
| trim span down, up; largest step | 20%, 20%; 1.5% | 22.5%, 21.1%; 1.41% | 22.5%, 21.1%; 1.41% | 22.5%, 21.1%; 1.41% | trim |
| startup, 10 us and 1 ms ramps | at least 90% | 14.8%, missed † | 4.9%, missed | 100% | startup |
| loop_margin | at least 6 dB | 8.81 dB † | 8.68 dB † | 8.85 dB † | loops |
| DNL, INL over 20 samples, both ranges | 0.5 LSB, 1 LSB | worst 0.17 and 0.11 LSB over the samples that ran | | 6 of 20 samples stop, untrimmed LSB 25% to 29% high; 3 ss_cold samples stop on an ngspice overflow | lin |

## Use

Two commands do all the set-up on a fresh machine of this kind:

```
make          # netlists the leaves and runs every bench on the whole circuit at typical
make check    # the tests, then signoff run on every configuration in signoff/
```

`make check` is what `.ci/run` calls. It needs the project's sign-off tool, `signoff`, which is
installed on the machine and not part of this project. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

Other tools used: ngspice, xschem and the sky130A PDK under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt`.

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaves and symbols; `generate_ibias_dac.py` types out the DAC array schematic |
| spice/ | hand-written `ibias_core` and `ibias_top` |
| benches/ | ngspice decks and command benches, and the measurement code they use |
| tests/ | tests of the measurement code; `faults/` holds the planted faults |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design notes |
