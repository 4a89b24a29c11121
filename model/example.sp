* poibias model in use: wake, power-down and a short PD pulse
* ================================================================================================
* example.sp   the fitted model with a real PD source and loads
* ================================================================================================
.lib cornerMOSlv.lib mos_tt
.include build/model/poibias_tt.mod

* ---- supply and PD -----------------------------------------------------------------------------
* PD is held high through the supply ramp, falls at 20 us, rises at 30 us for 200 ns.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u 1.2)
VPD     PDSRC  0     pwl(0 0 1u 1.2 20u 1.2 20.002u 0 30u 0 30.002u 1.2 30.2u 1.2 30.202u 0)

* ---- macro -------------------------------------------------------------------------------------
NBIAS   VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_fit
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 36u 19.5u 10n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata example.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
