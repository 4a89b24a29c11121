* poibias wake-up of the whole drawn macro
* ================================================================================================
* wake.sp   two wakes from PD high, outputs loaded as in use
* ================================================================================================

* ---- sequence (us) -----------------------------------------------------------------------------
*    0        VDD ramps in 10 us with PD high, to 30
*   30        wake 1, PD low 25 us
*   55        PD high 10 us
*   65        wake 2, PD low 25 us (end 90)

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0 55u 0 55.002u {vdd} 65u {vdd}
+                    65.002u 0)

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 90u 0 50n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.post wake
wrdata wake.dat vdd pd io0 io1 io2 io3
.endc
.end
