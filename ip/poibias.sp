* poibias: power-down-capable constant-gm bias macro (IHP SG13G2, sg13_lv devices).
* Ports: VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY
*   PD high: every output under 10 nA, RDY low. PD low: four 20 uA PMOS sources, RDY high once ready.
.subckt poibias VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY
XOPEN VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 RDY NB NB NB poibias_open
.ends poibias
