* poibias at an end trim code
* ================================================================================================
* trim_ends.sp   start-up, wake and a PD pulse at the code that signoff sets
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*  0     VDD ramps in 1 us with PD low: start-up, 21 us
* 22     PD high 6 us, then a wake, 21 us
* 49     a 3 ns PD pulse, 21 us

* ---- supply, PD and code -----------------------------------------------------------------------
* The row sets code to 0 or 31, where every TRIM pin is low or high alike.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 1u {vdd})
VPD     PDSRC  0     pwl(0 0 22u 0 22.002u {vdd} 28u {vdd} 28.002u 0 49u 0 49.002u {vdd} 49.003u {vdd}
+                    49.005u 0)
ETR     TB     0     VSRC  0     {code / 31}
RTR0    TB     TRIM0 10k
RTR1    TB     TRIM1 10k
RTR2    TB     TRIM2 10k
RTR3    TB     TRIM3 10k
RTR4    TB     TRIM4 10k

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
tran 10n 70u 0 0.1u
let kg = v(xdut.xopen.xkick.kg)
let vds = v(xdut.xopen.xcore.nf) - v(xdut.xopen.xcore.nd2)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata trim_ends.dat vdd pd rdy kg vds io0 io1 io2 io3
.endc
.end
