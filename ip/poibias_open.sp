* poibias_open: the five leaves of poibias wired, with the loop (NBD, NBG) and the kick output (KO)
* brought out so that benches can open the loop or meter the kick. Joined in `poibias`.
* Ports: VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NBD NBG KO
.subckt poibias_open VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NBD NBG KO
XCORE VDD VSS NBD NBG PB PDB poibias_core
XKICK VDD VSS PB PDB KO poibias_kick
XPD   VDD VSS PD PDI PDB NBG PB poibias_pd
XMIR  VDD PB IOUT0 IOUT1 IOUT2 IOUT3 poibias_mirror
XRDY  VDD VSS NBG PB PDI PDB RDY poibias_rdy
* Estimated wire loads between blocks (routes of 100 to 200 um at 0.2 fF/um).
CWNBG NBG VSS 30f
CWPB  PB  VSS 30f
.ends poibias_open
