* poibias PD-high current and wake, for the model against the macro
* ================================================================================================
* model_pdwake.sp   PD high through the supply ramp, then one wake
* ================================================================================================

* The model bench places the device under test (the macro or the fitted model) before this
* file, with the pins VDD 0 PD IO0 IO1 IO2 IO3 RDY and the EN and TRIM pins on their sources.

* ---- supply and PD, as in model_wake.sp --------------------------------------------------------
RSUP    VSRC   VPIN  1m
VMV     VPIN   VDD   0
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0)
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 55u 0 20n
* The VDD pin alone: the TRIM pins' gate leakage comes from their own drivers
let ivdd = i(vmv)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata pdwake.dat vdd pd rdy io0 io1 io2 io3 ivdd
.endc
.end
