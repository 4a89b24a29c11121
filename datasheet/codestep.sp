* poibias trim code changed while running
* ================================================================================================
* codestep.sp   the code stepped from 18 to 31 and to 0 with PD low
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*  0     VDD ramps in 10 us with PD high, PD falls at 20, code 18
* 35     code 31 (TRIM0, TRIM2 and TRIM3 rise)
* 50     code 0 (every TRIM pin low)
* 65     end

* ---- supply, PD and code -----------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 20u {vdd} 20.002u 0)
VLOW    LOW    0     pwl(0 0 35u 0 35.002u 1 50u 1 50.002u 0)
VHIGH   HIGH   0     pwl(0 1 50u 1 50.002u 0)
BTR0    TB0    0     v = v(vsrc) * v(low)
BTR2    TB2    0     v = v(vsrc) * v(low)
BTR3    TB3    0     v = v(vsrc) * v(low)
BTR1    TB1    0     v = v(vsrc) * v(high)
BTR4    TB4    0     v = v(vsrc) * v(high)
RTR0    TB0    TRIM0 10k
RTR1    TB1    TRIM1 10k
RTR2    TB2    TRIM2 10k
RTR3    TB3    TRIM3 10k
RTR4    TB4    TRIM4 10k

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 65u 0 0.1u
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata codestep.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
