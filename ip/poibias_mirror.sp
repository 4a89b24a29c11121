* ================================================================================================
* poibias_mirror.sp   PMOS output mirror bank, four outputs of gain 2, each with its enable
* ================================================================================================
.subckt poibias_mirror VDD PB IOUT0 IOUT1 IOUT2 IOUT3 VSS EN0 EN1 EN2 EN3 PDI

* Each output is four of the core's PMOS units against the two of its PB diode. The units are
* separate instances, so each takes its own mismatch draw, and the layout interleaves them in two
* rows about one centre (ABCD DCBA over CDAB BADC).

* ---- output 0 ----------------------------------------------------------------------------------
XM0A    D0     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ core unit: 5.2 uA at tt
XM0B    D0     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ L 4 um: gds/ID 0.03 /V, 0.8% over VDD
XM0C    D0     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ VSD,sat 0.2 V at gm/ID 7.6 /V
XM0D    D0     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ 128 um2 of gate: sigma(dVT) 0.19 mV

* ---- output 1 ----------------------------------------------------------------------------------
XM1A    D1     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1B    D1     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1C    D1     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM1D    D1     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- output 2 ----------------------------------------------------------------------------------
XM2A    D2     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2B    D2     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2C    D2     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM2D    D2     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- output 3 ----------------------------------------------------------------------------------
XM3A    D3     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3B    D3     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3C    D3     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XM3D    D3     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- dummies, one at each row end --------------------------------------------------------------
XMD0L   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u    $ every terminal on VDD: off
XMD0R   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XMD1L   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XMD1R   VDD    VDD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- enables: current steering -----------------------------------------------------------------
* Each output's units feed Dk, which a pair of PMOS steers to the pin (ENk high) or to VSS (ENk
* low), so the units never leave saturation and a disabled output still draws its 20 uA. Both
* switches have the same size and gate drive, so Dk moves by 20 to 40 mV between the two states
* and an enable puts about 1 fC onto PB (design review R15). The gate drivers are skewed so that a
* switch turns on (gate falling, 0.5 to 2 ns) before the other turns off (gate rising, tens of
* ns): make before break. A gap of 1 ns lifted Dk to 1.0 V and moved the other outputs by 19%, and
* edges of 0.1 ns kicked them by 2% through the units' channel charge (Design failures, F30).
* Each Dk carries an NMOS capacitor to VSS, so that a step on one Dk does not reach its
* neighbours through the drawn tracks' 4 fF (F35). A weak NMOS on PDI empties it when PD rises:
* through the pass switch alone it drained into the pin for microseconds (14 nA at fast a
* microsecond on), and a strong one cut the outputs before RDY fell.
* With ENk low, EBk and EXk stand at VDD in power-down too, so each of their pull-downs is two
* NMOS in series, whose upper one holds off with a negative VGS. EX's lower one has L 0.13, where
* the lv NMOS has its highest threshold; EB's both have L 0.45, which keeps its low threshold.

* ---- enable 0 ----------------------------------------------------------------------------------
XC0     VSS    D0    VSS   VSS   sg13_lv_nmos  w=8u    l=4u    $ 230 fF, against 4 fF to the next D
XK0     D0     PDI   VSS   VSS   sg13_lv_nmos  w=0.15u l=1u   $ empties Dk in about 30 ns, after RDY
XS0     IOUT0  EB0   D0    VDD   sg13_lv_pmos  w=4u    l=0.13u $ to the pin: D0 0.59 to 0.66 V
XD0     VSS    ES0   D0    VDD   sg13_lv_pmos  w=4u    l=0.13u $ to VSS, the same VSG
XE0BN   EB0    EN0   EB0M  VSS   sg13_lv_nmos  w=0.15u l=0.45u $ EB: low threshold, falls in 2 ns
XE0BM   EB0M   EN0   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.45u $ the stack: 2.0 nA off at ff, 85 C
XE0BP   EB0    EN0   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u    $ rises in about 20 ns
XE0XN   EX0    EN0   EX0M  VSS   sg13_lv_nmos  w=0.15u l=1.65u $ EX: high threshold
XE0XM   EX0M   EN0   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u $ the stack: 0.22 nA off at ff, 85 C
XE0XP   EX0    EN0   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u
XE0SN   ES0    EX0   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u $ ES = not EX: off in PD, so L 0.13
XE0SP   ES0    EX0   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u    $ rises in about 20 ns

* ---- enable 1 ----------------------------------------------------------------------------------
XC1     VSS    D1    VSS   VSS   sg13_lv_nmos  w=8u    l=4u
XK1     D1     PDI   VSS   VSS   sg13_lv_nmos  w=0.15u l=1u
XS1     IOUT1  EB1   D1    VDD   sg13_lv_pmos  w=4u    l=0.13u
XD1     VSS    ES1   D1    VDD   sg13_lv_pmos  w=4u    l=0.13u
XE1BN   EB1    EN1   EB1M  VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE1BM   EB1M   EN1   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE1BP   EB1    EN1   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u
XE1XN   EX1    EN1   EX1M  VSS   sg13_lv_nmos  w=0.15u l=1.65u
XE1XM   EX1M   EN1   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE1XP   EX1    EN1   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u
XE1SN   ES1    EX1   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE1SP   ES1    EX1   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u

* ---- enable 2 ----------------------------------------------------------------------------------
XC2     VSS    D2    VSS   VSS   sg13_lv_nmos  w=8u    l=4u
XK2     D2     PDI   VSS   VSS   sg13_lv_nmos  w=0.15u l=1u
XS2     IOUT2  EB2   D2    VDD   sg13_lv_pmos  w=4u    l=0.13u
XD2     VSS    ES2   D2    VDD   sg13_lv_pmos  w=4u    l=0.13u
XE2BN   EB2    EN2   EB2M  VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE2BM   EB2M   EN2   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE2BP   EB2    EN2   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u
XE2XN   EX2    EN2   EX2M  VSS   sg13_lv_nmos  w=0.15u l=1.65u
XE2XM   EX2M   EN2   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE2XP   EX2    EN2   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u
XE2SN   ES2    EX2   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE2SP   ES2    EX2   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u

* ---- enable 3 ----------------------------------------------------------------------------------
XC3     VSS    D3    VSS   VSS   sg13_lv_nmos  w=8u    l=4u
XK3     D3     PDI   VSS   VSS   sg13_lv_nmos  w=0.15u l=1u
XS3     IOUT3  EB3   D3    VDD   sg13_lv_pmos  w=4u    l=0.13u
XD3     VSS    ES3   D3    VDD   sg13_lv_pmos  w=4u    l=0.13u
XE3BN   EB3    EN3   EB3M  VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE3BM   EB3M   EN3   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.45u
XE3BP   EB3    EN3   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u
XE3XN   EX3    EN3   EX3M  VSS   sg13_lv_nmos  w=0.15u l=1.65u
XE3XM   EX3M   EN3   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE3XP   EX3    EN3   VDD   VDD   sg13_lv_pmos  w=1u    l=0.5u
XE3SN   ES3    EX3   VSS   VSS   sg13_lv_nmos  w=0.15u l=0.13u
XE3SP   ES3    EX3   VDD   VDD   sg13_lv_pmos  w=0.15u l=2u

.ends poibias_mirror
