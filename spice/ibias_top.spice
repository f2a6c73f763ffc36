* ibias_top: programmable bias-current DAC, 2 uA or 16 uA per LSB into IOUT
.subckt ibias_top VDD VSS IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0
xcore VDD VSS IREF T4 T3 T2 T1 T0 ibias_core
xbias VDD VSS IREF VBN VBC ibias_dac_bias
xdac VDD VSS IOUT VBN VBC D5 D4 D3 D2 D1 D0 RNG ibias_dac

* wire load estimate: IREF runs from the core to the DAC bias, about 200 um of met2
ciref IREF VSS 20f
.ends ibias_top
