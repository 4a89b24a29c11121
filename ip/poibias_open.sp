* ================================================================================================
* poibias_open.sp   bias macro with loop and kick brought out
* ================================================================================================
.subckt poibias_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NBD NBG KO
XCORE   VDD    VSS   NBD   NBG   PB    PDB   poibias_core
XKICK   VDD    VSS   PB    PDB   KO    poibias_kick
XPD     VDD    VSS   PD    PDI   PDB   NBG   PB    poibias_pd
XMIR    VDD    PB    IOUT0 IOUT1 IOUT2 IOUT3 poibias_mirror
XRDY    VDD    VSS   NBG   PB    PDI   PDB   RDY   poibias_rdy

* ---- wire between blocks -----------------------------------------------------------------------
CWNBG   NBG    VSS   30f                                        $ 100 to 200 um at 0.2 fF/um
CWPB    PB     VSS   30f
.ends poibias_open
