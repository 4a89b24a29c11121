* ================================================================================================
* poibias_pd.sp   power-down buffer with release delay, and clamps
* ================================================================================================
.subckt poibias_pd VDD VSS PD PDI PDB NBG PB

* PDI follows PD up at once and falls about 25 ns (tt) after it, so even a 3 ns PD pulse lasts
* long enough inside for the detector's resets as well as the clamps (Design failures, F8).
* Every device that is off in PD is an NMOS at L 0.13 or a PMOS at L 0.5 or longer: the kit's lv
* NMOS leaks least at minimum L, its PMOS at long L.

* ---- input inverter, PDN = not PD --------------------------------------------------------------
XI1P    PDN    PD    VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u    $ about 4 fF on the 10 kohm pin
XI1N    PDN    PD    VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u

* ---- release delay ----------------------------------------------------------------------------
* XD1P must set DA within a 3 ns PD pulse at ss, -20 C; at W 0.5 / L 0.5 it did not (F10).
XD1P    DA     PDN   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u   $ on in PD: short L costs no leakage
XD1N    DA     PDN   VSS   VSS   sg13_lv_nmos  w=0.15u  l=4u      $ about 3.5 uA: 25 ns on 150 fF
XDC     DA     VSS   cap_cmim    w=10u   l=10u                    $ 150 fF
XD2P    PDND   DA    VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.5u
XD2N    PDND   DA    VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u

* ---- PDI = NAND(PDN, PDN delayed) -------------------------------------------------------------
XNA1    PDI    PDN   NA1   VSS   sg13_lv_nmos  w=2u     l=0.13u   $ about 20 fF of load
XNA2    NA1    PDND  VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u
XNP1    PDI    PDN   VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u
XNP2    PDI    PDND  VDD   VDD   sg13_lv_pmos  w=2u     l=0.13u

* ---- PDB = not PDI ----------------------------------------------------------------------------
XI2P    PDB    PDI   VDD   VDD   sg13_lv_pmos  w=4u     l=0.5u    $ about 30 fF of load
XI2N    PDB    PDI   VSS   VSS   sg13_lv_nmos  w=1u     l=0.13u

* ---- clamps -----------------------------------------------------------------------------------
XCN     NBG    PDI   VSS   VSS   sg13_lv_nmos  w=2u     l=0.13u   $ NBG (about 3 pF) to VSS in 10 ns
XCP     PB     PDB   VDD   VDD   sg13_lv_pmos  w=4u     l=0.13u   $ PB (about 5 pF) to VDD in 10 ns

.ends poibias_pd
