* poibias supply ramp with PD low
* ================================================================================================
* ramp.sp   power-up from 0 V with PD held low
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence ----------------------------------------------------------------------------------
* VDD rises from 0 V over {ramp} with PD low, and the run ends 40 us after the ramp.
.csparam stop={ramp + 40u}

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 {ramp} {vdd})
VPD     PDSRC  0     0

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
save vdd pd rdy vm0#branch vm1#branch vm2#branch vm3#branch
* Steps of up to 1 us stopped ngspice where a comparator switched in a slow supply ramp
* (Design failures, F16).
tran 10n $&stop 0 0.25u
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.records post ramp
wrdata ramp.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
