* poibias wake from power-down
* ================================================================================================
* wake.sp   one wake after power-up with PD high
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- supply and PD -----------------------------------------------------------------------------
* PD falls at 45 us, so the first PD-high window with VDD steady is 35 us long and the PD-low
* window that follows is 30 us.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 45u {vdd} 45.002u 0)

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
save vdd pd rdy vm0#branch vm1#branch vm2#branch vm3#branch vsup#branch
tran 10n 75u 0 0.2u
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.records post wake
wrdata wake.dat vdd pd rdy io0 io1 io2 io3 ivdd
.endc
.end
