* poibias_pd: power-down input buffer with a release delay, and the clamps.
* Ports: VDD VSS PD PDI PDB NBG PB
*   PD   active high, from the pin (driven through about 10 kohm with slow edges)
*   PDI  buffered PD (high = power down); PDB its complement
*   NBG  clamped to VSS while PDI is high (with it NBD and KO, joined at the top level)
*   PB   clamped to VDD while PDI is high (all PMOS on PB off: outputs, kick sense, detector replicas)
* PDI = PD or PD delayed: it rises at once with PD and falls about 25 ns (tt) after PD falls. A PD pulse
* of any width thus lasts long enough inside for the detector's node resets as well as the clamps: with
* a plain buffer a 3 ns pulse collapsed the core (the clamps are fast) but left F and L set, and RDY
* came back with the outputs at 0.08 of final (slow, mismatch; docs/failures.md F8).
* No static path while PD is high; every device that is off in PD is an NMOS at L 0.13 or a PMOS at
* L 0.5 or longer (the kit's lv NMOS leaks least at minimum L, its PMOS at long L).
.subckt poibias_pd VDD VSS PD PDI PDB NBG PB
* Input inverter: small load for the 10 kohm source (about 4 fF). PDN = not PD.
XI1P PDN PD  VDD VDD sg13_lv_pmos w=1u   l=0.5u
XI1N PDN PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* Release delay: a weak inverter (NMOS W 0.15 / L 4, about 3.5 uA at tt) discharges a 10 x 10 um
* cap_cmim (150 fF) when PD falls, so DA falls in about 25 ns (tt); the next inverter squares it.
* Its PMOS must set DA within a PD pulse of 3 ns at the pin. At W 0.5 / L 0.5 it did not at ss, -20 C,
* and the pulse came through unstretched (F10); at W 2 / L 0.13 PDI held it for about 35 ns there. It
* is on in PD, so its short L adds no PD leakage.
XD1P DA  PDN VDD VDD sg13_lv_pmos w=2u l=0.13u
XD1N DA  PDN VSS VSS sg13_lv_nmos w=0.15u l=4u
XDC  DA  VSS cap_cmim w=10u l=10u
XD2P PDND DA VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XD2N PDND DA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* PDI = NAND(PDN, PDN delayed): high at once when PD rises, low once PD has been low for the delay.
* Drives the NBG clamp gate, the kick and the detector's resets and header (about 20 fF).
XNA1 PDI PDN  NA1 VSS sg13_lv_nmos w=2u l=0.13u
XNA2 NA1 PDND VSS VSS sg13_lv_nmos w=2u l=0.13u
XNP1 PDI PDN  VDD VDD sg13_lv_pmos w=2u l=0.13u
XNP2 PDI PDND VDD VDD sg13_lv_pmos w=2u l=0.13u
* PDB = not PDI: drives the PB clamp gate, the N2 footer, the kick's enables (about 30 fF).
XI2P PDB PDI VDD VDD sg13_lv_pmos w=4u   l=0.5u
XI2N PDB PDI VSS VSS sg13_lv_nmos w=1u   l=0.13u
* NBG clamp: pulls the cap_cmim (1.35 pF) and the gate load (about 1.5 pF) to VSS in about 10 ns;
* off-leakage at fast, 85 C is nA against the core's 16 uA.
XCN  NBG PDI VSS VSS sg13_lv_nmos w=2u   l=0.13u
* PB clamp: pulls PB (about 5 pF of PMOS gate) to VDD in about 10 ns.
XCP  PB  PDB VDD VDD sg13_lv_pmos w=4u   l=0.13u
* Estimated wire loads: PDI and PDB run to the kick and the detector (about 50 um each).
CWPDI PDI VSS 10f
CWPDB PDB VSS 10f
CWNA1 NA1 VSS 1f
CWPDN PDN VSS 2f
.ends poibias_pd
