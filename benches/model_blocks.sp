* poibias core and mirror, settled, for the model's fit
* ================================================================================================
* model_blocks.sp   core and output mirror alone, settled with PD low
* ================================================================================================

* ---- supply ------------------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
VSUP    VSRC   0     pwl(0 0 2u {vdd})

* ---- code: the model bench sets trim0 to trim4 ---------------------------------------------
ETR0    TB0    0     VSRC  0     {trim0}
ETR1    TB1    0     VSRC  0     {trim1}
ETR2    TB2    0     VSRC  0     {trim2}
ETR3    TB3    0     VSRC  0     {trim3}
ETR4    TB4    0     VSRC  0     {trim4}
RTR0    TB0    TRIM0 10k
RTR1    TB1    TRIM1 10k
RTR2    TB2    TRIM2 10k
RTR3    TB3    TRIM3 10k
RTR4    TB4    TRIM4 10k

* ---- blocks under test: the core feeding the mirror, PD low -----------------------------------
XCORE   VDD    0     NB    NB    PB    VDD   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_core
XMIR    VDD    PB    IO0   IO1   IO2   IO3   0     EN0   EN1   EN2   EN3   0     poibias_mirror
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
