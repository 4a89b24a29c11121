* poibias_kick: start-up kick for the beta-multiplier, released by a sense of the core current.
* Ports: VDD VSS PB PDB KO
*   KO   kick output, joined to NBG at the top level (a meter can be placed in it)
*   PB   the core's PMOS diode node: the sense MS mirrors the core current
*   PDB  low while PD is high: S and MK's gate held high, pull-down off (no current in PD)
* At zero current PB sits near VDD, MS is off, the weak pull-down holds S low, KG is low and MK drives
* a current limited by rhigh into NBG. Once the core runs, MS beats the pull-down, S rises, KG rises
* and MK turns off. MK's gate follows S through two small inverters (review finding R8): S carries about
* 10 fF, so the kick fires and releases within tens of ns.
.subckt poibias_kick VDD VSS PB PDB KO
* MK: long PMOS (W 1 / L 2): sub-nA off-leakage at fast, 85 C; its on-resistance is small against rhigh.
XMK  KM  KG  VDD VDD sg13_lv_pmos w=1u l=2u
* rhigh W 0.5 / L 20 um (about 55 kohm): kick current about 10 uA at slow, 1.08 V, and under 25 uA at
* fast (rhigh bcs, and its -2300 ppm/K at 85 C).
XRK  KM  KO  VSS rhigh w=0.5u l=20u
* MS: sense PMOS, one core PMOS unit on PB (W 8 / L 4): 5.2 uA at final, tt, once S is released it
* sits in triode and carries only the pull-down's current.
XMS  S   PB  VDD VDD sg13_lv_pmos w=8u l=4u
* Pull-down on S: long NMOS gated by PDB, sized so that the kick releases on a wake at about 25 to 30%
* of the final output current at tt, 27 C (review finding R9): five in series, W 0.3 / L 10 um each.
* Kick bench, release_share at a wake (schematic): 0.30 at tt 27 C; 0.18 at ss 85 C 1.08 V (R9: at
* least 0.10) and 0.47 at ff -20 C 1.32 V (R9: at most 0.60). Three in series released at 0.36 at tt
* (docs/failures.md F9). Its current is the kick's static current while the core runs.
XPD1 S   PDB SM1 VSS sg13_lv_nmos w=0.3u l=10u
XPD2 SM1 PDB SM2 VSS sg13_lv_nmos w=0.3u l=10u
XPD3 SM2 PDB SM3 VSS sg13_lv_nmos w=0.3u l=10u
XPD4 SM3 PDB SM4 VSS sg13_lv_nmos w=0.3u l=10u
XPD5 SM4 PDB VSS VSS sg13_lv_nmos w=0.3u l=10u
* S held high in PD.
XPU  S   PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* Two small inverters from S to MK's gate KG (S high -> KG high -> MK off).
XI1P SB  S   VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1N SB  S   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P KG  SB  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N KG  SB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Estimated wire loads (the block is small; KO runs about 50 um to NBG).
CWS  S   VSS 2f
CWKO KO  VSS 10f
.ends poibias_kick
