* Every leaf of the IP as a stub that carries no current: a dead circuit.
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
rkick KICK VSS 1meg
rsense SENSE VSS 1meg
.ends ibias_ptat
.subckt ibias_ctat_lin VDD VSS ISUM KICK SENSE Q
rkick KICK VSS 1meg
rsense SENSE VSS 1meg
.ends ibias_ctat_lin
.subckt ibias_ctat_nl VDD VSS ISUM KICK SENSE Q
rkick KICK VSS 1meg
rsense SENSE VSS 1meg
.ends ibias_ctat_nl
.subckt ibias_startup VDD VSS KP KL KN SP SL SN GKP GKL GKN
rgkp GKP VSS 1meg
rgkl GKL VSS 1meg
rgkn GKN VSS 1meg
.ends ibias_startup
.subckt ibias_trim VDD VSS ISUM IREF T4 T3 T2 T1 T0
risum ISUM VSS 1meg
riref IREF VSS 1meg
.ends ibias_trim
.subckt ibias_dac_bias VDD VSS IREF VBN VBC
rvbn VBN VSS 1meg
rvbc VBC VSS 1meg
.ends ibias_dac_bias
.subckt ibias_dac VDD VSS IOUT VBN VBC D5 D4 D3 D2 D1 D0 RNG
rout IOUT VSS 1g
.ends ibias_dac
