* poibias PD pulse from a settled state
* ================================================================================================
* pulse.sp   one PD pulse of a set width, then the wake
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence ----------------------------------------------------------------------------------
* VDD ramps in 10 us with PD low, the outputs settle until 50 us, PD is high for {width} between
* its midpoints (edges of 100 ps), and the run ends 30 us after the pulse.
.csparam stop={50u + width + 30u}

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 50u 0 {50u + 0.1n} {vdd} {50u + width} {vdd} {50u + width + 0.1n} 0)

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
tran 10n $&stop 0 0.2u
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.records post pulse
wrdata pulse.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
