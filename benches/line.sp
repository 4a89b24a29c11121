* poibias line regulation
* ================================================================================================
* line.sp   outputs held at 1.08, 1.2 and 1.32 V
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- supply and PD -----------------------------------------------------------------------------
* The 5 us hold at the corner's VDD after power-up is kept shorter than the 10 us that
* poibias.post needs for a plateau, so that only the three 40 us steps are read.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd} 15u {vdd}
+                    16u 1.08 56u 1.08 57u 1.2 96u 1.2 97u 1.32 136u 1.32)
VPD     PDSRC  0     0

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 136u 0 200n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.post line
wrdata line.dat vdd io0 io1 io2 io3
.endc
.end
