* ================================================================================================
* poibias_core.sp   K = 4 beta-multiplier core, 10 uA per branch
* ================================================================================================
.subckt poibias_core VDD VSS NBD NBG PB PDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* NBD is N1's diode alone and is joined to NBG one level up, so a probe between the two opens
* exactly the beta-multiplier loop (R3). Every unit is its own instance and takes its own mismatch
* draw. The layout places N1 at the centre of the four N2 units and P1 about P2, with dummies at
* each array end.

* ---- N1 and N2, K = 4 --------------------------------------------------------------------------
XN1     NBD    NBD   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    $ gm/ID about 10 /V at 10.4 uA, tt
XN2A    ND2    NBG   NS2   VSS   sg13_lv_nmos  w=4u    l=2u    $ sources on the rppd string
XN2B    ND2    NBG   NS2   VSS   sg13_lv_nmos  w=4u    l=2u    $ 12 to 16 /V would need twice the
XN2C    ND2    NBG   NS2   VSS   sg13_lv_nmos  w=4u    l=2u    $ width and NBG load, left for later
XN2D    ND2    NBG   NS2   VSS   sg13_lv_nmos  w=4u    l=2u
XNDL    VSS    VSS   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    $ dummy, every terminal on VSS
XNDR    VSS    VSS   VSS   VSS   sg13_lv_nmos  w=4u    l=2u    $ dummy

* ---- cascode, its bias, footer and start path --------------------------------------------------
* The lv NMOS keeps gds/ID at 0.15 to 0.3 /V even at L 4 to 8 um, so a bare N2 moved the core 2 to 3%
* over 1.08 to 1.32 V (R2). NC2 holds ND2 near 0.29 V at tt (VDS(N2) about 0.2 V, 0.15 V at slow).
XNC2    NF     NCB   ND2   VSS   sg13_lv_nmos  w=16u   l=0.5u  $ cascode, wide and short
XPCB    NCB    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ one PMOS unit, 5.2 uA
XNCB    NCB    NCB   VSS   VSS   sg13_lv_nmos  w=1u    l=4u    $ long diode: NCB about 0.57 V

* In PD, PB is clamped to VDD and NBG to VSS, yet the four N2 units alone leak about 70 nA at ff,
* 85 C (4.4 nA/um at L 2), past the 100 nA PD limit, and the cascode cannot block it. NF opens the
* branch. At L 0.13 the halo raises VT, so the lv NMOS leaks least (1.9 nA/um).
XNF     PB     PDB   NF    VSS   sg13_lv_nmos  w=4u    l=0.13u $ footer on PDB, drops about 10 mV

* At zero current PB sits at VDD, NCB at 0 and NC2 is off, so a kick on NBG alone did not start the
* loop. NS pulls PB down from the lifted NBG, PCB lights NCB and the loop runs. Running, its VGS is
* NBG - ND2 = 0.1 to 0.2 V and it is off.
XNS     NF     NBG   ND2   VSS   sg13_lv_nmos  w=4u    l=0.5u  $ start path past the cascode

* ---- R, fixed part and trim --------------------------------------------------------------------
* Code 18 (TRIM4 and TRIM1 high) gives today's 8.46 kohm; code 0 gives 0.75 and code 31 1.29 times
* its current at tt, 27 C, in steps of 1.0 to 2.3%. A high bit shorts its segment. The segments
* are sized so that each one less its switch's 25 to 40 ohm (ss, 85 C) counts in binary, since
* plain binary segments made the step at code 16 1.7 times the others.
XRA     NS2    NR1   VSS   rppd          w=1u    l=8u    $ 2115 ohm each with heads
XRB     NR1    NR2   VSS   rppd          w=1u    l=8u    $ gm at N1's density set by R alone
XRC     NR2    NR3   VSS   rppd          w=1u    l=8u
XRD     NR3    NT4   VSS   rppd          w=1u    l=2.92u $ 817 ohm
XRT4    NT4    NT3   VSS   rppd          w=1u    l=5.47u $ 1468 ohm
XRT3    NT3    NT2   VSS   rppd          w=1u    l=2.65u $ 748 ohm
XRT2    NT2    NT1   VSS   rppd          w=1u    l=1.24u $ 387 ohm
XRT1    NT1    NT0   VSS   rppd          w=1u    l=0.53u $ 206 ohm
XRT0A   NT0    VSS   VSS   rppd          w=1u    l=0.5u  $ 112 ohm with XRT0B
XRT0B   NT0    VSS   VSS   rppd          w=1u    l=0.75u
XRDL    VSS    VSS   VSS   rppd          w=1u    l=8u    $ dummy strip, shorted to VSS
XRDR    VSS    VSS   VSS   rppd          w=1u    l=8u    $ dummy strip

* ---- trim switches -----------------------------------------------------------------------------
* The switches sit at R's VSS end, within 32 mV of VSS, so the full VDD drives their gates. The
* TRIM pins drive them directly: a static code, about 120 fF a bit over core and detector.
XS4     NT4    TRIM4 NT3   VSS   sg13_lv_nmos  w=40u   l=0.13u $ 24 to 39 ohm, +0.3%/K: 0.4% of R
XS3     NT3    TRIM3 NT2   VSS   sg13_lv_nmos  w=40u   l=0.13u $ off: 19 nA at ff, 85 C (0.2%)
XS2     NT2    TRIM2 NT1   VSS   sg13_lv_nmos  w=40u   l=0.13u
XS1     NT1    TRIM1 NT0   VSS   sg13_lv_nmos  w=40u   l=0.13u
XS0     NT0    TRIM0 VSS   VSS   sg13_lv_nmos  w=40u   l=0.13u

* ---- P1 and P2, 1:1 ----------------------------------------------------------------------------
XP1A    NBD    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ 5.2 uA a unit, gm/ID about 7.6 /V
XP1B    NBD    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ L 4: gds/ID 0.03 /V, line share (R2)
XP2A    PB     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ P2 diode on PB
XP2B    PB     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XPDL    VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ dummy, every terminal on VDD
XPDR    VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ dummy

* ---- NBG capacitor -----------------------------------------------------------------------------
XC1     NBG    VSS   cap_cmim      w=30u   l=30u   $ 1.35 pF, sets settling with PB's gate load

.ends poibias_core
