* ================================================================================================
* poibias_open.sp   bias macro with loop and kick brought out
* ================================================================================================
.subckt poibias_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NBD NBG KO EN0 EN1 EN2 EN3
XCORE   VDD    VSS   NBD   NBG   PB    PDB   poibias_core
XKICK   VDD    VSS   PB    PDB   KO    poibias_kick
XPD     VDD    VSS   PD    PDI   PDB   NBG   PB    poibias_pd
XMIR    VDD    PB    IOUT0 IOUT1 IOUT2 IOUT3 VSS   EN0   EN1   EN2   EN3   poibias_mirror
XRDY    VDD    VSS   NBG   PB    PDI   PDB   RDY   poibias_rdy

.ends poibias_open
