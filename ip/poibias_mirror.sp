* poibias_mirror: four PMOS outputs of gain 2 on PB (each 4 units against P2's 2 units in the core).
* Ports: VDD PB IOUT0 IOUT1 IOUT2 IOUT3
* Unit: W 8 / L 4 um, the core's PMOS unit (5.2 uA a unit at tt). L 4 um: gds/ID about 0.03 /V, so an
* output moves about 0.8% for the 0.24 V of VDD change (mirror share <= 2%, review finding R2).
* VSD,sat about 0.2 V at gm/ID 7.6 /V; at slow the load diode leaves about 0.38 V of the 1.08 V.
* Gate area 128 um2 an output: sigma(dVT) 0.19 mV, pair sigma well under the 1% target (limit 2%).
* Units are separate instances (own mismatch draws); layout interleaves them about a common centre
* (ABCD DCBA / CDAB BADC) with a dummy at each row end.
.subckt poibias_mirror VDD PB IOUT0 IOUT1 IOUT2 IOUT3
XM0A IOUT0 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM0B IOUT0 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM0C IOUT0 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM0D IOUT0 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM1A IOUT1 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM1B IOUT1 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM1C IOUT1 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM1D IOUT1 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM2A IOUT2 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM2B IOUT2 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM2C IOUT2 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM2D IOUT2 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM3A IOUT3 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM3B IOUT3 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM3C IOUT3 PB VDD VDD sg13_lv_pmos w=8u l=4u
XM3D IOUT3 PB VDD VDD sg13_lv_pmos w=8u l=4u
* Dummies at the array ends: gate, drain and source on VDD (off, no current).
XMDL VDD VDD VDD VDD sg13_lv_pmos w=8u l=4u
XMDR VDD VDD VDD VDD sg13_lv_pmos w=8u l=4u
* Estimated wire loads until drawn: PB across the array (about 100 um), each output to its pin.
CWPB  PB    VDD 20f
CWO0  IOUT0 VDD 10f
CWO1  IOUT1 VDD 10f
CWO2  IOUT2 VDD 10f
CWO3  IOUT3 VDD 10f
.ends poibias_mirror
