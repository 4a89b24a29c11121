* ================================================================================================
* poibias_pd.sp   power-down buffer, release delay, clamps and trim gates
* ================================================================================================
.subckt poibias_pd VDD VSS PD PDI PDB NBG PB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4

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

* ---- trim gates: TGk = TRIMk and PDB -----------------------------------------------------------
* The trim switches in the core and the detector hold 100 um of gate per bit, which leaks about
* 39 nA at ff, 85 C with its gate high. Their gates are therefore driven from here and held low
* in PD; the TRIM pins see one small gate each (Design failures, F36).
XT0A    TN0   TRIM0 TM0   VSS   sg13_lv_nmos  w=0.3u   l=0.13u    $ NAND: TRIMk and PDB
XT0B    TM0   PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT0C    TN0   TRIM0 VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT0D    TN0   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT0E    TG0   TN0   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u    $ about 150 fF of switch gate
XT0F    TG0   TN0   VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u

XT1A    TN1   TRIM1 TM1   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT1B    TM1   PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT1C    TN1   TRIM1 VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT1D    TN1   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT1E    TG1   TN1   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XT1F    TG1   TN1   VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u

XT2A    TN2   TRIM2 TM2   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT2B    TM2   PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT2C    TN2   TRIM2 VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT2D    TN2   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT2E    TG2   TN2   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XT2F    TG2   TN2   VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u

XT3A    TN3   TRIM3 TM3   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT3B    TM3   PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT3C    TN3   TRIM3 VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT3D    TN3   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT3E    TG3   TN3   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XT3F    TG3   TN3   VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u

XT4A    TN4   TRIM4 TM4   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT4B    TM4   PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
XT4C    TN4   TRIM4 VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT4D    TN4   PDB   VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.5u
XT4E    TG4   TN4   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XT4F    TG4   TN4   VDD   VDD   sg13_lv_pmos  w=1u     l=0.5u

.ends poibias_pd
