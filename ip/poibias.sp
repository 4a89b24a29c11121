* ================================================================================================
* poibias.sp   bias macro top level, loop closed
* ================================================================================================
.subckt poibias VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY EN0 EN1 EN2 EN3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XOPEN   VDD    VSS   PD    IOUT0 IOUT1 IOUT2 IOUT3 RDY   NB    NB    NB    EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_open
.ends poibias
