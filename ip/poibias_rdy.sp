* poibias_rdy: ready detector. RDY = F and L and H and not PD; no reference and no timer.
* Ports: VDD VSS NBG PB PDI PDB RDY
*   NBG  the core's N2 gate node (the replica gates of F and L)
*   PB   the core's PMOS diode node (P2): the output-type PMOS of comparator L, and the cascode biases
*   PDI  buffered PD (high = power down); PDB its complement
*   RDY  ready flag, loaded by 20 fF outside
* F reads the core's own equilibrium: a replica of N1 (one core NMOS unit, gate NBG), copied by a
*   PMOS mirror of gain 1/g = 10/9, against a full replica of the N2 branch (4 units on R' = R). FN is
*   high when I1(NBG) > g I2(NBG). Below the operating point the core has I2 > I1, at it I2 = I1, so
*   F trips at a share of final set by ratios alone: I2 at s(g) = (2 sqrt(g) - 1)^2 (strong inversion)
*   to 1 + ln(g)/ln(4) (weak) = 0.80 to 0.92 of final, I1 at g s = 0.72 to 0.83. At zero current
*   I2 = 4 I1: FN leans low.
* L guards against the outputs lagging NBG: one output-type PMOS on PB against g_L = 0.9 times a
*   half-scale N2 replica (2 units on 2R, 5.2 uA at final: what a PMOS unit carries). LN is high once
*   the PMOS side carries at least g_L of what NBG asks of it.
* Replica drains sit where the core holds its own: N2' and N2'' behind copies of the core's N2 cascode
*   on a copy of its bias (FD2 and LD2 within 20 mV of ND2), N1' behind a cascode whose bias puts its
*   drain at VGS of an N1-density diode (N1 has VDS = VGS). The kit's lv NMOS has gds/ID of 0.3 /V at
*   N1's bias and 0.7 /V at N2's VDS of 0.2 V, so a loose drain would move the ratios by percents.
* Each comparator node has a weak sink (1 to 2% of its trip current), a grounded MOS capacitor larger
*   than its coupling to VDD near 0 V (low at zero current through supply ramps, review finding R5) and
*   a PDI reset. The sinks are mirrored from a small reference that PDI switches off; in PD the resets
*   hold the nodes. A sink gated by VDD itself needs L of about 160 um at W 0.15 um (130 nA at tt),
*   and the kit's gate leakage (12 nA for one W 0.15 / L 10 um device at ff, 85 C, 1.32 V) would
*   exceed the PD budget and feed the node it should drain.
* Simulated with the core in DC block sweeps: F trips at 0.76 to 0.78 of final I1 (0.85 to 0.86
*   of the PMOS-unit current) over tt, slow, fast and their VDD and temperature ends; L with PB lagging
*   NBG trips at 0.905 to 0.92 of the PMOS-unit current. Supply current at final: 29.5 uA at tt
*   (N1' 10.4, N2' 10.4, N2'' 5.2, cascode biases 2 x 1.3, sink reference and sinks 0.5), 19.1 at slow,
*   47.6 at fast. In PD, NBG = VSS and PB = VDD stop every branch and PDI stops the sink reference.
* Fixed-seed mismatch (30 seeds, DC sweeps): F trips at 0.86 of the PMOS-unit current, sigma 0.026 at tt
*   and 0.036 at slow (largest 0.97 at slow); L at 0.91, sigma 0.010 and 0.014. N1', one unit, carries
*   most of F's spread.
* Not seen by the detector: the outputs' headroom. In a 1 us supply fall with the core running, RDY
*   follows VDD down to about 0.6 V (tt) and 0.54 V (slow) while an output on its load diode has fallen
*   to 0.66 and 0.53 of final; in a slow (DC) fall RDY drops at 0.77 to 0.8 V, outputs at 0.81 to 0.94.
.subckt poibias_rdy VDD VSS NBG PB PDI PDB RDY

*** Comparator F
* N1': one core NMOS unit on NBG (10.4 uA at final, tt); its drain held at about NBG by XFC1.
XF1   FD1  NBG  VSS  VSS  sg13_lv_nmos w=4u l=2u
* XFC1: cascode, wide and short (W/L 32 at 10.4 uA, VGS about 0.28 V). Its VDS at final: 0.30 V at tt,
* 0.14 V at slow, 0.10 V at ss, 85 C, 1.08 V (FD1 then 25 mV under NBG: F trips 1% later).
XFC1  PF   VC1  FD1  VSS  sg13_lv_nmos w=16u l=0.5u
* F mirror: 9 diode : 10 output PMOS of W 4 / L 4, separate instances: gain 1/g (g = 0.9). At 1.16 uA
* a device (0.45 of the core unit's current per square) VSG is low, which leaves XFC1 its headroom;
* W 4 rather than the core unit's W 8 halves FN's coupling to VDD (drain junctions) and PF's load.
* Sources and wells on SF behind the PD header: in PD the wells follow SF down, so no reverse-biased
* junction feeds PF or FN.
XFPD1 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD2 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD3 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD4 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD5 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD6 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD7 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD8 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPD9 PF   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO1 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO2 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO3 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO4 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO5 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO6 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO7 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO8 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO9 FN   PF   SF   SF   sg13_lv_pmos w=4u l=4u
XFPO10 FN  PF   SF   SF   sg13_lv_pmos w=4u l=4u
* XFH1, XFH2: PD header of the F mirror (gate PDI), two in series. Running, they drop 12 to 32 mV,
* common to the diode and the outputs (the ratio holds). In PD they cut
* the one path that NBG = 0 leaves open: N1' leaks about 8 nA/um at VGS = 0 (ff, 85 C) and XFC1 above
* it passes that, so without a header PF's diode fed 21 nA into N1' and the outputs copied it into the
* FN reset (46 nA). The stack of two leaks less than one device of the same on-resistance.
XFH1  SF   PDI  SH   VDD  sg13_lv_pmos w=20u l=0.5u
XFH2  SH   PDI  VDD  VDD  sg13_lv_pmos w=20u l=0.5u
* N2': four core NMOS units on NBG, separate instances, sources on R' (10.4 uA at final, tt).
XF2A  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2B  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2C  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2D  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
* XFC2: a copy of the core's N2 cascode NC2 (W 16 / L 0.5 at the same current) on VC2, a copy of NCB.
* FD2 sits 15 to 20 mV above ND2 at final (FN high, DIBL), closer at the trip (FN mid-rail).
XFC2  FN   VC2  FD2  VSS  sg13_lv_nmos w=16u l=0.5u
* R': the core's R, four rppd strips W 1 / L 8 um in series, a dummy strip each side.
XFRA  FS2  FR1  VSS  rppd w=1u l=8u
XFRB  FR1  FR2  VSS  rppd w=1u l=8u
XFRC  FR2  FR3  VSS  rppd w=1u l=8u
XFRD  FR3  VSS  VSS  rppd w=1u l=8u
XFRDL VSS  VSS  VSS  rppd w=1u l=8u
XFRDR VSS  VSS  VSS  rppd w=1u l=8u

*** Comparator L
* XLP: the output-type PMOS on PB, drawn 1/g_L wide (W 8.889 = 8 / 0.9, L 4): a clean ratio against
* the half-scale replica. At final, tt, it would carry 5.8 uA in saturation; LN is high, so it carries
* what N2'' sinks, 5.2 uA (both sides of L carry 5.2 uA at final).
XLP   LN   PB   VDD  VDD  sg13_lv_pmos w=8.889u l=4u
* N2'': two core NMOS units on NBG, separate instances, on 2R'' (eight strips): 5.2 uA at final, tt.
XL2A  LD2  NBG  LS2  VSS  sg13_lv_nmos w=4u l=2u
XL2B  LD2  NBG  LS2  VSS  sg13_lv_nmos w=4u l=2u
* XLC2: half of NC2 at half its current, on VC2: LD2 sits within 4 mV of ND2 (tt, slow, fast).
* 2R'': eight strips W 1 / L 8 um in series, a dummy strip each side.
XLC2  LN   VC2  LD2  VSS  sg13_lv_nmos w=8u l=0.5u
XLRA  LS2  LR1  VSS  rppd w=1u l=8u
XLRB  LR1  LR2  VSS  rppd w=1u l=8u
XLRC  LR2  LR3  VSS  rppd w=1u l=8u
XLRD  LR3  LR4  VSS  rppd w=1u l=8u
XLRE  LR4  LR5  VSS  rppd w=1u l=8u
XLRF  LR5  LR6  VSS  rppd w=1u l=8u
XLRG  LR6  LR7  VSS  rppd w=1u l=8u
XLRH  LR7  VSS  VSS  rppd w=1u l=8u
XLRDL VSS  VSS  VSS  rppd w=1u l=8u
XLRDR VSS  VSS  VSS  rppd w=1u l=8u

*** Cascode biases, fed from PB (zero when the core is off or PB is clamped in PD)
* VC2: a quarter-scale copy of the core's NCB: a quarter PMOS unit (1.3 uA at tt) into a diode at the
* density of the core's W 1 / L 4 at 5.2 uA (W 0.5 / L 8; the kit's PCells stop at L 10 um).
XBP2  VC2  PB   VDD  VDD  sg13_lv_pmos w=2u l=4u
XBN2  VC2  VC2  VSS  VSS  sg13_lv_nmos w=0.5u l=8u
* VC1 = VGS(N1 density) + VGS(XFC1): a quarter PMOS unit (1.3 uA = I1 / 8) into XBA on XBB (W 1 / L 4,
* N1's density at I1 / 8, so VB1 = NBG within 6 mV). XBA (W 6 / L 0.5, the same source voltage as XFC1)
* was widened from XFC1's density (W 2) by simulation: W 2 left FD1 40 to 58 mV above NBG, W 6 puts
* it within 7 mV of NBG at tt, slow and fast, so N1' sees N1's VDS = VGS.
XBP1  VC1  PB   VDD  VDD  sg13_lv_pmos w=2u l=4u
XBA   VC1  VC1  VB1  VSS  sg13_lv_nmos w=6u l=0.5u
XBB   VB1  VB1  VSS  VSS  sg13_lv_nmos w=1u l=4u

*** Weak sinks: a reference switched by PDI (on whenever PD is low, whatever the core does)
* Two long PMOS in series, gate PDI, into a diode: 0.29 uA at tt (0.21 slow, 0.35 fast).
XKP1  KP1  PDI  VDD  VDD  sg13_lv_pmos w=0.15u l=10u
XKP2  KB   PDI  KP1  VDD  sg13_lv_pmos w=0.15u l=10u
XKN   KB   KB   VSS  VSS  sg13_lv_nmos w=2u l=2u
* F sink: 3/8 of the diode. At FN = 0.6 V: 127 nA at tt, 71 slow, 229 fast = 1.4, 1.2, 1.6% of F's trip
* current (I2' at the trip: 8.9, 5.8, 14.2 uA).
XFK   FN   KB   VSS  VSS  sg13_lv_nmos w=0.75u l=2u
* L sink: 1/5 of the diode. At LN = 0.6 V: 73 nA at tt, 32 slow, 152 fast = 1.6, 1.05, 2.0% of L's
* trip current (0.9 of the PMOS unit: 4.7, 3.0, 7.5 uA).
XLK   LN   KB   VSS  VSS  sg13_lv_nmos w=0.4u l=2u

*** Node capacitors, PD resets
* Grounded NMOS capacitors (gate on the node): 14% of Cox near 0 V (29 fF for W 4 / L 4), full Cox
* above VT (204 fF). Each is larger near 0 V than its node's coupling to VDD (a W 8 / L 4 PMOS drain
* with its gate on VDD: 5.2 fF; FN has ten W 4 drains, LN one W 8.9). In a 1 us ramp from 0 with the
* core off, FN stays under 0.29 VDD and LN under 0.16 VDD (tt, slow). FN's capacitor also slows F's
* rise near final (F rises at 0.93 to 0.95 of final in the wake transients, against 0.85 in DC).
XFCAP VSS  FN   VSS  VSS  sg13_lv_nmos w=6u l=6u
XLCAP VSS  LN   VSS  VSS  sg13_lv_nmos w=4u l=4u
XFR   FN   PDI  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XLR   LN   PDI  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u

*** Comparator H: output headroom (added: docs/failures.md F6)
* F and L compare currents on PB and NBG; neither sees an output's own headroom. In a brown-out with PD
* low, the outputs sag on their load diodes while F and L still hold: at slow, RDY was still high with
* the outputs at 0.46 of final. H asks for VDD >= V(load) + |VTp|, with margin over what an output needs
* (V(load) + VSD,sat): XHP (W 2 / L 4, a quarter of a core PMOS unit, 1.3 uA at tt) into XHD, a replica
* of the next stage's W 4 / L 1 diode at the output's current density (W 0.25 / L 1), gives HD = V(load)
* (0.475 V at slow). A ratioed inverter on HD (XVP strong, XVN weak and long) sets VN: its threshold
* scales with VDD, so VN falls as VDD drops to about HD / 0.52. DC sweeps with HD held: VN trips at VDD
* 0.91 V (slow, HD 0.48), 0.83 V (tt, 0.45), 0.76 V (fast, 0.45); in the slow brown-out the outputs were
* at 0.92 of final at 0.78 V. It draws 0.1 to 0.3 uA. A first H (a current mirror against a fixed sink
* from the PDI-switched reference) failed: that reference collapses with VDD (docs/failures.md F6).
* At zero current and in PD, HD = 0 and VN = VDD: F and L, and PD, hold RDY low then.
XHP   HD   PB   VDD  VDD  sg13_lv_pmos w=2u l=4u
XHD   HD   HD   VSS  VSS  sg13_lv_nmos w=0.25u l=1u
XVP   VN   HD   VDD  VDD  sg13_lv_pmos w=1u l=1u
XVN   VN   HD   VSS  VSS  sg13_lv_nmos w=0.15u l=10u
* Two inverters square VN; HB high when the headroom is there.
XHI1N VB   VN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XHI1P VB   VN   VDD  VDD  sg13_lv_pmos w=0.9u l=0.13u
XHI2N HB   VB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XHI2P HB   VB   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u

*** Gate: RDY = F and L and H and PDB (static CMOS)
* First inverters square the slow comparator nodes, second inverters restore polarity, then two NAND2s
* and a NOR2 (below) give RDY and drive 20 fF. Every device that is
* off in PD is an NMOS at L 0.13 (the lv NMOS leaks least at minimum L: 1.9 nA/um at ff, 85 C, against
* 8 to 13 nA/um at L 0.5 to 2) or a PMOS at L 0.5 (0.33 nA/um, against 4.3 at L 0.13).
XFI1N FB   FN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XFI1P FB   FN   VDD  VDD  sg13_lv_pmos w=0.9u l=0.13u
XFI2N FO   FB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XFI2P FO   FB   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u
XLI1N LB   LN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XLI1P LB   LN   VDD  VDD  sg13_lv_pmos w=0.9u l=0.13u
XLI2N LO   LB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XLI2P LO   LB   VDD  VDD  sg13_lv_pmos w=0.3u l=0.5u
* RDY = NOR(NAND(F, L), NAND(H, PDB)): no stack higher than two. A NAND4 here (four NMOS in series)
* stopped ngspice with "timestep too small" whenever RDY rose on slow inputs at low VDD (the floating
* mid-stack nodes at VDS near 0; docs/failures.md F7); as NAND2s and a NOR2 it ran in every case tried.
XGA1  XB   FO   GA1  VSS  sg13_lv_nmos w=0.6u l=0.13u
XGA2  GA1  LO   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XGAP1 XB   FO   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGAP2 XB   LO   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGB1  YB   HB   GB1  VSS  sg13_lv_nmos w=0.6u l=0.13u
XGB2  GB1  PDB  VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u
XGBP1 YB   HB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGBP2 YB   PDB  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
* NOR2 output: drives 20 fF; its series PMOS twice as wide as the former single W 1 / L 0.5 (off in
* PD: L 0.5), its NMOS at L 0.13.
XON1  RDY  XB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XON2  RDY  YB   VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XOP1  RP   XB   VDD  VDD  sg13_lv_pmos w=2u l=0.5u
XOP2  RDY  YB   RP   VDD  sg13_lv_pmos w=2u l=0.5u

*** Estimated wire loads until drawn (0.2 fF/um of route)
CWNBG NBG  VSS  20f
CWPB  PB   VSS  10f
CWPF  PF   VSS  10f
CWSF  SF   VSS  10f
CWFN  FN   VSS  10f
CWLN  LN   VSS  10f
CWFS  FS2  VSS  5f
CWLS  LS2  VSS  5f
CWVC1 VC1  VSS  5f
CWVC2 VC2  VSS  5f
CWKB  KB   VSS  5f
CWGA1 GA1  VSS  1f
CWGB1 GB1  VSS  1f
CWXB  XB   VSS  1f
CWYB  YB   VSS  1f
CWRP  RP   VSS  1f
CWVN  VN   VSS  5f
CWHD  HD   VSS  5f
.ends poibias_rdy
