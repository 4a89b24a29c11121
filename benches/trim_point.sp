* poibias outputs at the codes of a trim search
* ================================================================================================
* trim_point.sp   the macro woken and settled, its code set by parameters
* ================================================================================================
* Included by poibias.trim after the corner's header and netlist. It then adds the sources TS0 to
* TS4, each bit as 0 or 1 over time, and one tran that steps through the codes.
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- supply, PD and code -----------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 2u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 3u {vdd} 3.002u 0)
BTR0    TB0    0     v = v(vsrc) * v(ts0)
BTR1    TB1    0     v = v(vsrc) * v(ts1)
BTR2    TB2    0     v = v(vsrc) * v(ts2)
BTR3    TB3    0     v = v(vsrc) * v(ts3)
BTR4    TB4    0     v = v(vsrc) * v(ts4)
RTR0    TB0    TRIM0 10k
RTR1    TB1    TRIM1 10k
RTR2    TB2    TRIM2 10k
RTR3    TB3    TRIM3 10k
RTR4    TB4    TRIM4 10k

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/load.inc
