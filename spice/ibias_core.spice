* ibias_core: curvature-compensated reference, drawn as one block by layout/ibias_core.tcl
* ISUM = a*I_PTAT + I_CTAT1 + c*I_CTAT2, trimmed into IREF; QL carries the linear CTAT's
* Q diode gate into the nonlinear CTAT
.subckt ibias_core VDD VSS IREF T4 T3 T2 T1 T0
xptat VDD VSS ISUM KP SP ibias_ptat
xctat_lin VDD VSS ISUM KL SL QL ibias_ctat_lin
xctat_nl VDD VSS ISUM KN SN QL ibias_ctat_nl
xstartup VDD VSS KP KL KN SP SL SN GKP GKL GKN ibias_startup
xtrim VDD VSS ISUM IREF T4 T3 T2 T1 T0 ibias_trim

.ends ibias_core
