* ================================================================================================
* poibias_open.sp   bias macro with loop and kick brought out
* ================================================================================================
.subckt poibias_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NBD NBG KO EN0 EN1 EN2 EN3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XCORE   VDD    VSS   NBD   NBG   PB    PDB   TG0   TG1   TG2   TG3   TG4   poibias_core
XKICK   VDD    VSS   PB    PDB   KO    poibias_kick
XPD     VDD    VSS   PD    PDI   PDB   NBG   PB    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 poibias_pd
XMIR    VDD    PB    IOUT0 IOUT1 IOUT2 IOUT3 VSS   EN0   EN1   EN2   EN3   PDI   poibias_mirror
XRDY    VDD    VSS   NBG   PB    PDI   PDB   RDY   TG0   TG1   TG2   TG3   TG4   poibias_rdy

.ends poibias_open
