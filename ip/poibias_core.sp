* poibias_core: K = 4 beta-multiplier, 10 uA per branch at tt (constant-gm core).
* Ports: VDD VSS NBD NBG PB PDB
*   NBD  N1's diode (gate and drain); joined to NBG in poibias. A probe from NBD to NBG opens exactly
*        the beta-multiplier loop (review finding R3).
*   NBG  the N2 gates, cap_cmim, and (outside this cell) the NBG clamp, KO and the replica gates.
*   PB   P2's diode: the PMOS bias for P1, the mirror bank, the kick sense and the ready replicas.
*   PDB  low in PD: opens the N2 branch's footer (a port added to the plan's list; docs/failures.md).
* Loop: NBG -> N2 -> NC2 -> PB -> P1 -> NBD (positive; DC gain below 1, real poles).
* NMOS unit W 4 / L 2: gm/ID about 10 /V on N1 at 10.4 uA, tt (sizing/gmid_nmos_tt.tsv; the plan's
* target was 12 to 16: a unit twice as wide doubles NBG's gate load, kept for a later pass).
* PMOS unit W 8 / L 4: 5.2 uA a unit at gm/ID about 7.6 /V, gds/ID 0.03 /V (the mirror's line share).
.subckt poibias_core VDD VSS NBD NBG PB PDB
* N1: one NMOS unit, gate and drain on NBD (R3).
XN1   NBD  NBD  VSS  VSS  sg13_lv_nmos w=4u l=2u
* N2: four NMOS units, separate instances (each its own mismatch draw), sources on the rppd string.
XN2A  ND2  NBG  NS2  VSS  sg13_lv_nmos w=4u l=2u
XN2B  ND2  NBG  NS2  VSS  sg13_lv_nmos w=4u l=2u
XN2C  ND2  NBG  NS2  VSS  sg13_lv_nmos w=4u l=2u
XN2D  ND2  NBG  NS2  VSS  sg13_lv_nmos w=4u l=2u
* NC2: cascode on N2's drain. The kit's lv NMOS has gds/ID 0.15 to 0.3 /V even at L 4 to 8 um, so
* unprotected N2 moved the core 2 to 3% over 1.08 to 1.32 V (R2, docs/failures.md). Wide and short:
* ND2 sits near 0.29 V at tt (VDS(N2) about 0.2 V; 0.15 V at slow).
XNC2  NF   NCB  ND2  VSS  sg13_lv_nmos w=16u l=0.5u
* Cascode bias: one PMOS unit from PB (5.2 uA) into a long NMOS diode (W 1 / L 4), NCB about 0.57 V.
XPCB  NCB  PB   VDD  VDD  sg13_lv_pmos w=8u l=4u
XNCB  NCB  NCB  VSS  VSS  sg13_lv_nmos w=1u l=4u
* NF: footer switch between PB and the N2 branch, gated by PDB. In PD, PB is clamped to VDD and N2's
* gates to VSS, yet the four N2 units alone leak about 70 nA at ff, 85 C (4.4 nA/um at L 2); the
* cascode could not block it, so the PD current missed its 100 nA limit. At L 0.13 the kit's lv NMOS
* leaks least (1.9 nA/um: the halo raises its VT); running, VGS >= 0.6 V and it drops about 10 mV.
XNF   PB   PDB  NF   VSS  sg13_lv_nmos w=4u l=0.13u
* NS: start path past the cascode. At zero current PB is at VDD, so NCB = 0 and NC2 is off: the kick
* alone lifted NBG but could not start the loop (docs/failures.md). With NBG lifted and ND2 near 0, NS
* pulls PB down, PCB lights NCB and the loop runs. Running, its VGS is NBG - ND2 = 0.1 to 0.2 V: off
* (nA, and what it carries is still N2's current). In PD NBG = 0.
XNS   NF   NBG  ND2  VSS  sg13_lv_nmos w=4u l=0.5u
* R: four equal rppd strips of W 1 / L 8 um in series (2115 ohm each with heads, 8.5 kohm), a dummy
* strip at each side shorted to VSS. gm of a device at N1's density is set by R alone.
XRA   NS2  NR1  VSS  rppd w=1u l=8u
XRB   NR1  NR2  VSS  rppd w=1u l=8u
XRC   NR2  NR3  VSS  rppd w=1u l=8u
XRD   NR3  VSS  VSS  rppd w=1u l=8u
XRDL  VSS  VSS  VSS  rppd w=1u l=8u
XRDR  VSS  VSS  VSS  rppd w=1u l=8u
* P1:P2 = 2:2 PMOS units, 1:1 (P1 drain NBD, P2 diode on PB), L 4 um for the core's line share (R2).
XP1A  NBD  PB   VDD  VDD  sg13_lv_pmos w=8u l=4u
XP1B  NBD  PB   VDD  VDD  sg13_lv_pmos w=8u l=4u
XP2A  PB   PB   VDD  VDD  sg13_lv_pmos w=8u l=4u
XP2B  PB   PB   VDD  VDD  sg13_lv_pmos w=8u l=4u
* cap_cmim on NBG: 30 x 30 um, 1.35 pF; shapes the settling together with PB's gate load.
XC1   NBG  VSS  cap_cmim w=30u l=30u
* Estimated wire loads until drawn (0.2 fF/um of route; PB and NBG at least 20 fF).
CWNBG NBG  VSS  20f
CWPB  PB   VSS  20f
CWNS2 NS2  VSS  5f
CWNCB NCB  VSS  5f
.ends poibias_core
