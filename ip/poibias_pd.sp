* poibias_pd: power-down input buffer and clamps.
* Ports: VDD VSS PD PDI PDB NBG PB
*   PD   active high, from the pin (driven through about 10 kohm with slow edges)
*   PDI  buffered PD (high = power down); PDB its complement
*   NBG  clamped to VSS while PD is high (with it NBD and KO, joined at the top level)
*   PB   clamped to VDD while PD is high (all PMOS on PB off: outputs, kick sense, L replica)
* No static path while PD is high: the clamps only hold nodes at the rails.
.subckt poibias_pd VDD VSS PD PDI PDB NBG PB
* First inverter: small input load for the 10 kohm source (about 3 fF); L 0.13 um, P:N = 2:1.
XI1P PDB PD  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI1N PDB PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Second inverter drives the NBG clamp gate and the detector reset gates (about 15 fF).
XI2P PDI PDB VDD VDD sg13_lv_pmos w=2u   l=0.13u
XI2N PDI PDB VSS VSS sg13_lv_nmos w=1u   l=0.13u
* NBG clamp: pulls the cap_cmim (1.35 pF) and the gate load (about 1.5 pF) to VSS in about 10 ns;
* off-leakage at fast, 85 C is pA against the core's 16 uA.
XCN  NBG PDI VSS VSS sg13_lv_nmos w=2u   l=0.13u
* PB clamp: pulls PB (about 5 pF of PMOS gate) to VDD in about 10 ns.
XCP  PB  PDB VDD VDD sg13_lv_pmos w=4u   l=0.13u
* Estimated wire loads: PDI and PDB run to the kick and the detector (about 50 um each).
CWPDI PDI VSS 10f
CWPDB PDB VSS 10f
.ends poibias_pd
