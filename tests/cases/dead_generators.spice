* The core's leaves as stubs that carry no current, each generator with its output gate net.
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
rkick KICK VDD 1meg
rf F VDD 1meg
rsense SENSE VSS 1meg
.ends ibias_ptat
.subckt ibias_ctat_lin VDD VSS ISUM KICK SENSE Q
rkick KICK VDD 1meg
rq Q VDD 1meg
rsense SENSE VSS 1meg
.ends ibias_ctat_lin
.subckt ibias_ctat_nl VDD VSS ISUM KICK SENSE Q
rkick KICK VDD 1meg
ry Y VDD 1meg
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
