* ================================================================================================
* poibias.sp   bias macro top level, loop closed
* ================================================================================================
.subckt poibias VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY
XOPEN   VDD    VSS   PD    IOUT0 IOUT1 IOUT2 IOUT3 RDY   NB    NB    NB    poibias_open
.ends poibias
