* ================================================================================================
* poibias_kick.sp   start-up kick, released by a sense of the core
* ================================================================================================
.subckt poibias_kick VDD VSS PB PDB KO

* ---- kick into NBG ------------------------------------------------------------------------------
XMK     KM     KG    VDD   VDD   sg13_lv_pmos  w=1u     l=2u     $ long: sub-nA off at ff, 85 C
XRK     KM     KO    VSS   rhigh w=0.5u  l=20u                   $ 55 k: 10 uA at ss, < 25 uA at ff

* ---- sense of the core current -----------------------------------------------------------------
XMS     S      PB    VDD   VDD   sg13_lv_pmos  w=8u     l=4u     $ one core PMOS unit, 5.2 uA at tt

* ---- pull-down on S ----------------------------------------------------------------------------
* Five long NMOS in series set the release on a wake at about 0.30 of final at tt, 27 C, 0.18 at
* ss, 85 C, 1.08 V and 0.47 at ff, -20 C, 1.32 V (schematic). Three in series released at 0.36
* at tt (Design failures, F9). Their current is the kick's static draw while the core runs.
XPD1    S      PDB   SM1   VSS   sg13_lv_nmos  w=0.3u   l=10u
XPD2    SM1    PDB   SM2   VSS   sg13_lv_nmos  w=0.3u   l=10u
XPD3    SM2    PDB   SM3   VSS   sg13_lv_nmos  w=0.3u   l=10u
XPD4    SM3    PDB   SM4   VSS   sg13_lv_nmos  w=0.3u   l=10u
XPD5    SM4    PDB   VSS   VSS   sg13_lv_nmos  w=0.3u   l=10u
XPU     S      PDB   VDD   VDD   sg13_lv_pmos  w=0.5u   l=0.13u  $ S held high in PD

* ---- S to MK's gate ----------------------------------------------------------------------------
* S drives two small inverters, not MK's gate, so that it carries about 10 fF and the kick fires
* and releases within tens of ns.
XI1P    SB     S     VDD   VDD   sg13_lv_pmos  w=0.3u   l=0.13u
XI1N    SB     S     VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u
XI2P    KG     SB    VDD   VDD   sg13_lv_pmos  w=0.6u   l=0.13u
XI2N    KG     SB    VSS   VSS   sg13_lv_nmos  w=0.3u   l=0.13u
.ends poibias_kick
