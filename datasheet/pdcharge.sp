* poibias output charge when PD rises
* ================================================================================================
* pdcharge.sp   output charge from PD rising until switch-off
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*  0     VDD ramps in 10 us with PD low
* 40     PD rises (2 ns edge, 10 kohm), 2 us more

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 40u 0 40.002u {vdd})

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
* Saved from 38 us only: the final value is the mean of 38.5 to 39.9 us.
tran 10p 42u 38u 20n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata pdcharge.dat vdd pd io0 io1 io2 io3
.endc
.end
