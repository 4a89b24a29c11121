* poibias wake without the ready detector, for the model's fit
* ================================================================================================
* model_wake.sp   core, kick, PD buffer and mirror woken by PD
* ================================================================================================

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 1u {vdd} 20u {vdd} 20.002u 0)

* ---- blocks under test -------------------------------------------------------------------------
XCORE   VDD    0     NB    NB    PB    PDB   poibias_core
XKICK   VDD    0     PB    PDB   NB    poibias_kick
XPD     VDD    0     PD    PDI   PDB   NB    PB    poibias_pd
XMIR    VDD    PB    IO0   IO1   IO2   IO3   poibias_mirror
CWNB    NB     0     30f
CWPB    PB     0     30f
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 30u 0 20n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata wake.dat vdd pd io0 io1 io2 io3
.endc
.end
