* poibias per-output enable
* ================================================================================================
* en.sp   one output switched off and on while the others run
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*    0        VDD ramps in 10 us, PD high to 20
*   20        wake
*   35        EN0 low, 20 us
*   55        EN0 high, 20 us to the end

* ---- supply, PD and enables --------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 20u {vdd} 20.002u 0)
REN0    E0SRC  EN0   10k
VEN0    E0SRC  0     pwl(0 0 10u {vdd} 35u {vdd} 35.002u 0 55u 0 55.002u {vdd})
REN1    VSRC   EN1   10k
REN2    VSRC   EN2   10k
REN3    VSRC   EN3   10k

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 75u 0 0.1u
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata en.dat vdd pd rdy en0 io0 io1 io2 io3
.endc
.end
