* poibias held in power-down at one static pin state
* ================================================================================================
* pd_state.sp   PD high from the start, the supply ramped and then held
* ================================================================================================
* Included by poibias.pdstate after the corner's header and the blocks. It then adds the drive of
* EN0 to EN3 and TRIM0 to TRIM4, each through 10 kohm from VSRC when high or from ground when low.
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- supply and PD -----------------------------------------------------------------------------
* PD follows the supply source, so that VSUP meters the macro's whole draw from VDD.
RSUP    VSRC   VDD   1m
RPD     VSRC   PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/load.inc
