* poibias enables in use
* ================================================================================================
* enable.sp   all outputs off and on, and enables in a wake and a collapse
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*   0     VDD ramps in 10 us with PD high, PD falls at 20
*  35     EN0 to EN3 low, high again at 45
*  55     PD high, low at 60; EN1 low at 60.5 and high at 61.5, while the macro wakes
*  80     VDD falls to 0 V in 1 us, 10 us off, back in 1 us; EN2 low at 85 and high at 95
* 115     end

* ---- supply, PD and enables --------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd} 80u {vdd} 81u 0 91u 0 92u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 20u {vdd} 20.002u 0 55u 0 55.002u {vdd} 60u {vdd} 60.002u 0)
* Each enable is the supply source times a 0/1 level with 2 ns edges, as PD is driven
VCA     CA     0     pwl(0 1 35u 1 35.002u 0 45u 0 45.002u 1)
VC1     C1     0     pwl(0 1 35u 1 35.002u 0 45u 0 45.002u 1 60.5u 1 60.502u 0 61.5u 0 61.502u 1)
VC2     C2     0     pwl(0 1 35u 1 35.002u 0 45u 0 45.002u 1 85u 1 85.002u 0 95u 0 95.002u 1)
BEA     EASRC  0     v = v(vsrc) * v(ca)
BE1     E1SRC  0     v = v(vsrc) * v(c1)
BE2     E2SRC  0     v = v(vsrc) * v(c2)
REN0    EASRC  EN0   10k
REN1    E1SRC  EN1   10k
REN2    E2SRC  EN2   10k
REN3    EASRC  EN3   10k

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
tran 10n 115u 0 0.1u
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
let ivdd = -i(vsup)
wrdata enable.dat vdd pd rdy io0 io1 io2 io3 ivdd v(en0) v(en1) v(en2)
.endc
.end
