* poibias ready flag at the operating point
* ================================================================================================
* rdy_op.sp   RDY at the settled operating point, PD low
* ================================================================================================

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     {vdd}
VPD     PDSRC  0     0

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
* The DC point, then 2 us on from it, so that RDY is read where the state holds. A sample whose
* comparator F does not trip below the operating point keeps RDY low here for good.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
tran 10n 2u 0 20n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.post rdy_op
wrdata rdy_op.dat vdd rdy io0 io1 io2 io3
.endc
.end
