* ================================================================================================
* poibias_rdy.sp   ready detector, RDY = F and L and H and not PD
* ================================================================================================
.subckt poibias_rdy VDD VSS NBG PB PDI PDB RDY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* F compares a replica of N1 (gain 1/g, g = 0.8) with a full replica of the N2 branch on R' = R.
* Below the operating point the core has I2 > I1, at it I2 = I1, so F trips at a share of final set
* by ratios alone: s(g) = (2 sqrt(g) - 1)^2 in strong inversion to 1 + ln(g)/ln(4) in weak, 0.62
* to 0.84. 1/g also sets F's current margin at the operating point: 23% at slow, -20 C, against a
* sigma of 3.5%, which the core's own offsets (2.5%) and N1', a single unit (2.3%), make up.
* L compares one output-type PMOS on PB with g_L = 0.9 of a half-scale N2 replica, so it
* holds RDY low while the outputs lag NBG. H holds RDY low while VDD lacks the outputs' headroom.
* Replica drains sit where the core holds its own, because the kit's lv NMOS has gds/ID of 0.3 to
* 0.7 /V here and a loose drain moves the ratios by percents.

* ---- comparator F: N1 replica and its 10/8 mirror ----------------------------------------------
XF1     FD1    NBG   VSS   VSS   sg13_lv_nmos  w=4u      l=2u     $ one core unit, 10.4 uA at tt
XFC1    PF     VC1   FD1   VSS   sg13_lv_nmos  w=16u     l=0.5u   $ FD1 10 to 16.5 mV below NBG
* The mirror's sources and wells sit on SF behind the PD header, so in PD no reverse-biased
* junction feeds PF or FN.
XFPD1   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u     $ 8 diode : 10 out = 1/g
XFPD2   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u     $ W 4 halves FN's coupling to VDD
XFPD3   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPD4   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPD5   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPD6   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPD7   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPD8   PF     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX9   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u     $ centre unit, a dummy
XFPO1   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO2   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO3   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO4   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO5   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO6   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO7   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO8   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO9   FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPO10  FN     PF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX1   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u     $ dummies, every terminal on SF
XFPX2   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX3   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX4   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX5   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX6   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX7   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u
XFPX8   SF     SF    SF    SF    sg13_lv_pmos  w=4u      l=4u

* ---- comparator F: PD header -------------------------------------------------------------------
* N1' leaks about 8 nA/um at VGS = 0 (ff, 85 C); without the header the mirror copied it into the
* FN reset (46 nA in PD). Two in series leak less than one of the same on-resistance.
XFH1    SF     PDI   SH    VDD   sg13_lv_pmos  w=20u     l=0.5u   $ 12 to 32 mV running
XFH2    SH     PDI   VDD   VDD   sg13_lv_pmos  w=20u     l=0.5u

* ---- comparator F: N2 replica on R' ------------------------------------------------------------
XF2A    FD2    NBG   FS2   VSS   sg13_lv_nmos  w=4u      l=2u
XF2B    FD2    NBG   FS2   VSS   sg13_lv_nmos  w=4u      l=2u
XF2C    FD2    NBG   FS2   VSS   sg13_lv_nmos  w=4u      l=2u
XF2D    FD2    NBG   FS2   VSS   sg13_lv_nmos  w=4u      l=2u
XNDL    VSS    VSS   VSS   VSS   sg13_lv_nmos  w=4u      l=2u     $ dummy, every terminal on VSS
XNDR    VSS    VSS   VSS   VSS   sg13_lv_nmos  w=4u      l=2u     $ dummy
* XFC2 copies NC2; FD2 still sits up to 33 mV above ND2 (ff, 1.08 V, 85 C).
XFC2    FN     VC2   FD2   VSS   sg13_lv_nmos  w=16u     l=0.5u
* R' is R with the same trim segments and switches on the same code, so F's trip share holds at
* every code.
XFRA    FS2    FR1   VSS   rppd  w=1u    l=8u
XFRB    FR1    FR2   VSS   rppd  w=1u    l=8u
XFRC    FR2    FR3   VSS   rppd  w=1u    l=8u
XFRD    FR3    FT4   VSS   rppd  w=1u    l=2.92u
XFRT4   FT4    FT3   VSS   rppd  w=1u    l=5.47u
XFRT3   FT3    FT2   VSS   rppd  w=1u    l=2.65u
XFRT2   FT2    FT1   VSS   rppd  w=1u    l=1.24u
XFRT1   FT1    FT0   VSS   rppd  w=1u    l=0.53u
XFRT0A  FT0    VSS   VSS   rppd  w=1u    l=0.5u
XFRT0B  FT0    VSS   VSS   rppd  w=1u    l=0.75u
XFS4    FT4    TRIM4 FT3   VSS   sg13_lv_nmos  w=40u     l=0.13u
XFS3    FT3    TRIM3 FT2   VSS   sg13_lv_nmos  w=40u     l=0.13u
XFS2    FT2    TRIM2 FT1   VSS   sg13_lv_nmos  w=40u     l=0.13u
XFS1    FT1    TRIM1 FT0   VSS   sg13_lv_nmos  w=40u     l=0.13u
XFS0    FT0    TRIM0 VSS   VSS   sg13_lv_nmos  w=40u     l=0.13u
XFRDL   VSS    VSS   VSS   rppd  w=1u    l=8u
XFRDR   VSS    VSS   VSS   rppd  w=1u    l=8u

* ---- comparator L ------------------------------------------------------------------------------
XLP     LN     PB    VDD   VDD   sg13_lv_pmos  w=8.889u  l=4u     $ output unit drawn 1/g_L wide
XLPDL   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8.889u  l=4u     $ dummy, every terminal on VDD
XLPDR   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8.889u  l=4u     $ dummy
XL2A    LD2    NBG   LS2   VSS   sg13_lv_nmos  w=4u      l=2u     $ half-scale N2 replica, 5.2 uA
XL2B    LD2    NBG   LS2   VSS   sg13_lv_nmos  w=4u      l=2u
XLC2    LN     VC2   LD2   VSS   sg13_lv_nmos  w=8u      l=0.5u   $ LD2 within 4 mV of ND2
XLRA    LS2    LR1   VSS   rppd  w=1u    l=8u                     $ 2R'': R's strips twice
XLRB    LR1    LR2   VSS   rppd  w=1u    l=8u
XLRC    LR2    LR3   VSS   rppd  w=1u    l=8u
XLRD    LR3    LR4   VSS   rppd  w=1u    l=8u
XLRE    LR4    LR5   VSS   rppd  w=1u    l=8u
XLRF    LR5    LR6   VSS   rppd  w=1u    l=8u
XLRG    LR6    LR7   VSS   rppd  w=1u    l=2.92u
XLRH    LR7    LT4   VSS   rppd  w=1u    l=2.92u
XLRT4A  LT4    LT4M  VSS   rppd  w=1u    l=5.47u
XLRT4B  LT4M   LT3   VSS   rppd  w=1u    l=5.47u
XLRT3A  LT3    LT3M  VSS   rppd  w=1u    l=2.65u
XLRT3B  LT3M   LT2   VSS   rppd  w=1u    l=2.65u
XLRT2A  LT2    LT2M  VSS   rppd  w=1u    l=1.24u
XLRT2B  LT2M   LT1   VSS   rppd  w=1u    l=1.24u
XLRT1A  LT1    LT1M  VSS   rppd  w=1u    l=0.53u
XLRT1B  LT1M   LT0   VSS   rppd  w=1u    l=0.53u
XLRT0A  LT0    LT0M  VSS   rppd  w=1u    l=0.5u
XLRT0B  LT0    LT0M  VSS   rppd  w=1u    l=0.75u
XLRT0C  LT0M   VSS   VSS   rppd  w=1u    l=0.5u
XLRT0D  LT0M   VSS   VSS   rppd  w=1u    l=0.75u
XLS4    LT4    TRIM4 LT3   VSS   sg13_lv_nmos  w=20u     l=0.13u  $ half width: L runs at 5.2 uA
XLS3    LT3    TRIM3 LT2   VSS   sg13_lv_nmos  w=20u     l=0.13u
XLS2    LT2    TRIM2 LT1   VSS   sg13_lv_nmos  w=20u     l=0.13u
XLS1    LT1    TRIM1 LT0   VSS   sg13_lv_nmos  w=20u     l=0.13u
XLS0    LT0    TRIM0 VSS   VSS   sg13_lv_nmos  w=20u     l=0.13u
XLRDL   VSS    VSS   VSS   rppd  w=1u    l=8u
XLRDR   VSS    VSS   VSS   rppd  w=1u    l=8u

* ---- cascode biases from PB --------------------------------------------------------------------
XBP2    VC2    PB    VDD   VDD   sg13_lv_pmos  w=2u      l=4u     $ quarter unit, 1.3 uA at tt
XBN2    VC2    VC2   VSS   VSS   sg13_lv_nmos  w=0.5u    l=8u     $ NCB's density; PCells stop at L 10
XBP1    VC1    PB    VDD   VDD   sg13_lv_pmos  w=2u      l=4u
* XBA was widened from XFC1's density (W 2, FD1 40 to 58 mV above NBG) so that N1' sees N1's VDS.
XBA     VC1    VC1   VB1   VSS   sg13_lv_nmos  w=6u      l=0.5u
XBB     VB1    VB1   VSS   VSS   sg13_lv_nmos  w=1u      l=4u     $ N1's density at I1/8

* ---- weak sinks --------------------------------------------------------------------------------
* The sinks run from a reference that PDI switches, not from VDD: a sink gated by VDD needs L of
* about 160 um, and its gate leakage alone would break the PD budget.
XKP1    KP1    PDI   VDD   VDD   sg13_lv_pmos  w=0.15u   l=10u    $ 0.29 uA at tt
XKP2    KB     PDI   KP1   VDD   sg13_lv_pmos  w=0.15u   l=10u
XKN     KB     KB    VSS   VSS   sg13_lv_nmos  w=2u      l=2u
XFK     FN     KB    VSS   VSS   sg13_lv_nmos  w=0.75u   l=2u     $ 1.2 to 1.6% of F's trip current
XLK     LN     KB    VSS   VSS   sg13_lv_nmos  w=0.4u    l=2u     $ 1.1 to 2.0% of L's trip current

* ---- node capacitors and resets ----------------------------------------------------------------
* Each MOS capacitor is larger near 0 V (14% of Cox) than its node's drain coupling to VDD, so FN
* and LN stay low through a supply ramp with the core off (review finding R5).
XFCAP   VSS    FN    VSS   VSS   sg13_lv_nmos  w=6u      l=6u
XLCAP   VSS    LN    VSS   VSS   sg13_lv_nmos  w=4u      l=4u
* A MOS capacitor is small near 0 V, and the drawn wiring couples FN and LN to nodes that follow
* VDD: on the climb after a fast collapse they rose far enough for RDY to pass VDD/2 over zero
* outputs (Design failures, F28). Linear capacitors to VSS hold them down.
XCFN    FN     VSS   cap_cmim      w=6.5u  l=6.5u                 $ 63 fF
XCLN    LN     VSS   cap_cmim      w=5.2u  l=5.2u                 $ 41 fF
XFR     FN     PDI   VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u
XLR     LN     PDI   VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u
XHRF    FN     VB    VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u  $ H low resets F and L
XHRL    LN     VB    VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u

* ---- comparator H ------------------------------------------------------------------------------
* H asks for VDD - NBG above a PMOS threshold. NBG stands for the outputs' load: N1 runs at the
* load diode's density, and the cap_cmim holds NBG up while VDD collapses. A replica fed from PB
* starved with VDD and tripped after the outputs had halved at ff, 85 C (design review R10).
XVP     VN     NBG   VDD   VDD   sg13_lv_pmos  w=4u      l=0.5u
XVN     VN     NBG   VSS   VSS   sg13_lv_nmos  w=0.5u    l=2u     $ N1/8: 1.3 uA, VN falls in ns
XHI1N   VB     VN    VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u
XHI1P   VB     VN    VDD   VDD   sg13_lv_pmos  w=0.9u    l=0.13u
XHI2N   HB     VB    VSS   VSS   sg13_lv_nmos  w=0.15u   l=0.13u
XHI2P   HB     VB    VDD   VDD   sg13_lv_pmos  w=0.3u    l=0.5u

* ---- squaring inverters ------------------------------------------------------------------------
* Every device that is off in PD is an NMOS at L 0.13 or a PMOS at L 0.5.
XFI1N   FB     FN    VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u
XFI1P   FB     FN    VDD   VDD   sg13_lv_pmos  w=0.9u    l=0.13u
XFI2N   FO     FB    VSS   VSS   sg13_lv_nmos  w=0.15u   l=0.13u
XFI2P   FO     FB    VDD   VDD   sg13_lv_pmos  w=0.3u    l=0.5u
XLI1N   LB     LN    VSS   VSS   sg13_lv_nmos  w=0.3u    l=0.13u
XLI1P   LB     LN    VDD   VDD   sg13_lv_pmos  w=0.9u    l=0.13u
XLI2N   LO     LB    VSS   VSS   sg13_lv_nmos  w=0.15u   l=0.13u
XLI2P   LO     LB    VDD   VDD   sg13_lv_pmos  w=0.3u    l=0.5u

* ---- gate: RDY = NOR(NAND(F, L), NAND(H, PDB)) -------------------------------------------------
* No stack is higher than two: a NAND4 stopped ngspice with "timestep too small" whenever RDY rose
* on slow inputs at low VDD (Design failures, F7).
XGA1    XB     FO    GA1   VSS   sg13_lv_nmos  w=0.6u    l=0.13u
XGA2    GA1    LO    VSS   VSS   sg13_lv_nmos  w=0.6u    l=0.13u
XGAP1   XB     FO    VDD   VDD   sg13_lv_pmos  w=0.6u    l=0.13u
XGAP2   XB     LO    VDD   VDD   sg13_lv_pmos  w=0.6u    l=0.13u
XGB1    YB     HB    GB1   VSS   sg13_lv_nmos  w=0.6u    l=0.13u
XGB2    GB1    PDB   VSS   VSS   sg13_lv_nmos  w=0.6u    l=0.13u
XGBP1   YB     HB    VDD   VDD   sg13_lv_pmos  w=0.6u    l=0.13u
XGBP2   YB     PDB   VDD   VDD   sg13_lv_pmos  w=0.6u    l=0.13u
XON1    RDY    XB    VSS   VSS   sg13_lv_nmos  w=0.5u    l=0.13u  $ 20 fF load
XON2    RDY    YB    VSS   VSS   sg13_lv_nmos  w=0.5u    l=0.13u
XOP1    RP     XB    VDD   VDD   sg13_lv_pmos  w=2u      l=0.5u
XOP2    RDY    YB    RP    VDD   sg13_lv_pmos  w=2u      l=0.5u

.ends poibias_rdy
