* poibias wake with RDY
* ================================================================================================
* wake.sp   outputs and RDY on a wake from PD
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*  0     VDD ramps in 10 us with PD high
* 20     PD falls (2 ns edge, 10 kohm), 6 us more

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 20u {vdd} 20.002u 0)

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
tran 10p 26u 19.5u 10n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata wake.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
