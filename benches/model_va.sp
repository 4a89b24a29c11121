* poibias Verilog-A model, settled with PD low
* ================================================================================================
* model_va.sp   the fitted model under the bias bench's supply, PD and loads
* ================================================================================================

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     0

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

* ---- model under test: its card comes from the fit ---------------------------------------------
NDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_fit
.include benches/enables.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 60u 0 200n
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata bias.dat vdd io0 io1 io2 io3 ivdd
.endc
.end
