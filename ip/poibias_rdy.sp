* poibias_rdy: ready detector. RDY = F and L and not PD; no reference and no timer.
* Ports: VDD VSS NBG PB PDI PDB RDY
*   NBG  the core's N2 gate node (replica gates F and L)
*   PB   the core's PMOS diode node (P2): the output-type PMOS of comparator L
*   PDI  buffered PD (high = power down); PDB its complement
*   RDY  ready flag, loaded by 20 fF outside
* F reads the core's own equilibrium: a replica of N1 (one core NMOS unit, gate NBG), copied by a PMOS
*   mirror of gain 1/g = 10/9, against a full replica of the N2 branch (4 units on R' = R). FN is high when
*   I1(NBG) > g I2(NBG); in the core I2 > I1 below the operating point, I2 = I1 at it, so F trips at a
*   share of final set by ratios alone: I2 at s(g) = (2 sqrt(g) - 1)^2 .. 1 + ln(g)/ln(4) = 0.80 .. 0.92
*   of final (I1 at g s = 0.72 .. 0.83). At zero current I2 = 4 I1 and FN leans low.
* L guards against the outputs lagging NBG: one output-type PMOS unit on PB against g_L = 0.9 times a
*   half-scale N2 replica (2 units on 2R, 5.2 uA at final, what a PMOS unit carries). LN is high once
*   the PMOS side has caught up with what NBG asks of it.
* Replica drains are held where the core holds its own: N2' and N2'' behind copies of the core's N2
*   cascode with a copy of its bias (ND2 about 0.29 V at tt), N1' behind a cascode whose bias puts its
*   drain at VGS of an N1-density diode (N1's VDS = VGS). The kit's lv NMOS has gds/ID 0.3 /V at
*   N1's bias and 0.7 /V at N2's VDS of 0.2 V, so a loose drain moves the ratios by percents.
* Each comparator node: a weak sink (1 to 2% of its trip current), a grounded MOS capacitor larger than
*   its coupling to VDD (low at zero current through supply ramps and brown-outs, review finding R5) and
*   a PDI reset. The sinks are mirrored from a small reference switched off by PDI: a sink gated by VDD
*   directly needs L of about 150 um at W 0.15 um, whose gate leakage (about 12 nA per W 0.15 / L 10 um
*   device at ff, 85 C, 1.32 V) would exceed the PD budget and feed the node it should drain.
* Currents at final, tt: N1' 10.4 uA, N2' 10.4 uA, N2'' 5.2 uA, cascode biases 2 x 1.3 uA, sink reference
*   and sinks about 0.5 uA. In PD: NBG = VSS and PB = VDD stop every branch; the sink reference is off.
.subckt poibias_rdy VDD VSS NBG PB PDI PDB RDY

*** Comparator F
* N1': one core NMOS unit on NBG (10.4 uA at final, tt); its drain held at about NBG by XFC1.
XF1   FD1  NBG  VSS  VSS  sg13_lv_nmos w=4u l=2u
* XFC1: cascode, wide and short (W/L 32 at 10.4 uA, the density of its bias diode XBA).
XFC1  PF   VC1  FD1  VSS  sg13_lv_nmos w=16u l=0.5u
* F mirror: core PMOS units, 9 diode : 10 output = gain 1/g (g = 0.9), separate instances. At 1.2 uA a
* unit (a quarter of the core's density) VSG is low, which leaves XFC1 its headroom at slow, 1.08 V.
XFPD1 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD2 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD3 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD4 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD5 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD6 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD7 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD8 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPD9 PF   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO1 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO2 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO3 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO4 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO5 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO6 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO7 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO8 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO9 FN   PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
XFPO10 FN  PF   VDD  VDD  sg13_lv_pmos w=8u l=4u
* N2': four core NMOS units on NBG, separate instances, sources on R' (10.4 uA at final, tt).
XF2A  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2B  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2C  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
XF2D  FD2  NBG  FS2  VSS  sg13_lv_nmos w=4u l=2u
* XFC2: a copy of the core's N2 cascode NC2 (W 16 / L 0.5 at the same current) on VC2, a copy of NCB.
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
* what N2'' sinks, 5.2 uA.
XLP   LN   PB   VDD  VDD  sg13_lv_pmos w=8.889u l=4u
* N2'': two core NMOS units on NBG, separate instances, on 2R'' (eight strips): 5.2 uA at final, tt.
XL2A  LD2  NBG  LS2  VSS  sg13_lv_nmos w=4u l=2u
XL2B  LD2  NBG  LS2  VSS  sg13_lv_nmos w=4u l=2u
* XLC2: half of NC2 at half its current, on VC2: LD2 sits where ND2 sits.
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
* density of the core's W 1 / L 4 at 5.2 uA (W 0.5 / L 8).
XBP2  VC2  PB   VDD  VDD  sg13_lv_pmos w=2u l=4u
XBN2  VC2  VC2  VSS  VSS  sg13_lv_nmos w=0.5u l=8u
* VC1 = VGS(N1 density) + VGS(XFC1 density): a quarter PMOS unit (1.3 uA = I1 / 8) into XBA (W 2 / L 0.5,
* XFC1's density, the same source voltage) on XBB (W 1 / L 4, N1's density): FD1 sits at about NBG.
XBP1  VC1  PB   VDD  VDD  sg13_lv_pmos w=2u l=4u
XBA   VC1  VC1  VB1  VSS  sg13_lv_nmos w=2u l=0.5u
XBB   VB1  VB1  VSS  VSS  sg13_lv_nmos w=1u l=4u

*** Weak sinks: a reference switched by PDI (on whenever PD is low, whatever the core does)
* Two long PMOS in series, gate PDI, into a diode: 0.29 uA at tt (0.21 slow, 0.35 fast).
XKP1  KP1  PDI  VDD  VDD  sg13_lv_pmos w=0.15u l=10u
XKP2  KB   PDI  KP1  VDD  sg13_lv_pmos w=0.15u l=10u
XKN   KB   KB   VSS  VSS  sg13_lv_nmos w=2u l=2u
* F sink: 3/8 of the diode, about 130 nA at tt: 1.5% of F's trip current (8.4 uA at tt).
XFK   FN   KB   VSS  VSS  sg13_lv_nmos w=0.75u l=2u
* L sink: 1/5 of the diode, about 70 nA at tt: 1.5% of L's trip current (4.7 uA at tt).
XLK   LN   KB   VSS  VSS  sg13_lv_nmos w=0.4u l=2u

*** Node capacitors, PD resets
* Grounded NMOS capacitors (gate on the node): 14% of Cox near 0 V, full Cox above VT. Sized larger than
* each node's coupling to VDD near 0 V (PMOS drains about 5 fF per W 8 um).
XFCAP VSS  FN   VSS  VSS  sg13_lv_nmos w=6u l=6u
XLCAP VSS  LN   VSS  VSS  sg13_lv_nmos w=3u l=3u
XFR   FN   PDI  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u
XLR   LN   PDI  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u

*** Gate: RDY = F and L and PDB (static CMOS)
* First inverters square the slow comparator nodes (L 0.5 limits their crowbar current while a node
* crosses), second inverters restore polarity, a NAND3 adds PDB, the output inverter drives 20 fF.
XFI1N FB   FN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u
XFI1P FB   FN   VDD  VDD  sg13_lv_pmos w=0.6u l=0.5u
XFI2N FO   FB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XFI2P FO   FB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XLI1N LB   LN   VSS  VSS  sg13_lv_nmos w=0.3u l=0.5u
XLI1P LB   LN   VDD  VDD  sg13_lv_pmos w=0.6u l=0.5u
XLI2N LO   LB   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u
XLI2P LO   LB   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGN1  RB   FO   GN1  VSS  sg13_lv_nmos w=0.9u l=0.13u
XGN2  GN1  LO   GN2  VSS  sg13_lv_nmos w=0.9u l=0.13u
XGN3  GN2  PDB  VSS  VSS  sg13_lv_nmos w=0.9u l=0.13u
XGP1  RB   FO   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGP2  RB   LO   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XGP3  RB   PDB  VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u
XON   RDY  RB   VSS  VSS  sg13_lv_nmos w=1u l=0.13u
XOP   RDY  RB   VDD  VDD  sg13_lv_pmos w=2u l=0.13u

*** Estimated wire loads until drawn (0.2 fF/um of route)
CWNBG NBG  VSS  20f
CWPB  PB   VSS  10f
CWPF  PF   VSS  10f
CWFN  FN   VSS  10f
CWLN  LN   VSS  10f
CWFS  FS2  VSS  5f
CWLS  LS2  VSS  5f
CWVC1 VC1  VSS  5f
CWVC2 VC2  VSS  5f
CWKB  KB   VSS  5f
CWRB  RB   VSS  2f
.ends poibias_rdy
