* ================================================================================================
* poibias_mirror.sp   PMOS output mirror bank, four outputs of gain 2
* ================================================================================================
.subckt poibias_mirror VDD PB IOUT0 IOUT1 IOUT2 IOUT3

* Each output is four of the core's PMOS units against the two of its PB diode. The units are
* separate instances, so each takes its own mismatch draw, and the layout interleaves them in two
* rows about one centre (ABCD DCBA over CDAB BADC).

* ---- output 0 ----------------------------------------------------------------------------------
XM0A    IOUT0  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ core unit: 5.2 uA at tt
XM0B    IOUT0  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ L 4 um: gds/ID 0.03 /V, 0.8% over VDD
XM0C    IOUT0  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ VSD,sat 0.2 V at gm/ID 7.6 /V
XM0D    IOUT0  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ 128 um2 of gate: sigma(dVT) 0.19 mV

* ---- output 1 ----------------------------------------------------------------------------------
XM1A    IOUT1  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1B    IOUT1  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1C    IOUT1  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1D    IOUT1  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- output 2 ----------------------------------------------------------------------------------
XM2A    IOUT2  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2B    IOUT2  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2C    IOUT2  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2D    IOUT2  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- output 3 ----------------------------------------------------------------------------------
XM3A    IOUT3  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3B    IOUT3  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3C    IOUT3  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3D    IOUT3  PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- dummies, one at each row end --------------------------------------------------------------
XMD0L   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ every terminal on VDD: off
XMD0R   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XMD1L   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XMD1R   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u

.ends poibias_mirror
