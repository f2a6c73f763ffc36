* ibias_core: curvature-compensated reference, the drawn core
* ISUM = a*I_PTAT + I_CTAT1 + c*I_CTAT2, trimmed into IREF
.subckt ibias_core VDD VSS IREF T4 T3 T2 T1 T0
xptat VDD VSS ISUM KP SP ibias_ptat
xctat_lin VDD VSS ISUM KL SL ibias_ctat_lin
xctat_nl VDD VSS ISUM KN SN ibias_ctat_nl
xstartup VDD VSS KP KL KN SP SL SN GKP GKL GKN ibias_startup
xtrim VDD VSS ISUM IREF T4 T3 T2 T1 T0 ibias_trim

* wire load estimate: ISUM runs across the three generators to the trim, about 150 um of met2
cisum ISUM VSS 15f
.ends ibias_core
