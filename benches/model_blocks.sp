* poibias core and mirror, settled, for the model's fit
* ================================================================================================
* model_blocks.sp   core and output mirror alone, settled with PD low
* ================================================================================================

* ---- supply ------------------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
VSUP    VSRC   0     pwl(0 0 2u {vdd})

* ---- blocks under test: the core feeding the mirror, PD low -----------------------------------
XCORE   VDD    0     NB    NB    PB    VDD   poibias_core
XMIR    VDD    PB    IO0   IO1   IO2   IO3   0     EN0   EN1   EN2   EN3   poibias_mirror
.include benches/enables.inc
CWNB    NB     0     30f
CWPB    PB     0     30f

* The kick is not here, so the bench lifts NBG once the supply is up and then lets go.
ISTART  0      NB    pwl(0 0 2u 0 2.1u 5u 3u 5u 3.1u 0)
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 25u 0 200n
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata blocks.dat vdd io0 io1 io2 io3 ivdd
.endc
.end
