* poibias start-up from the zero-current state
* ================================================================================================
* startup.sp   start-up after supply ramps and after PD falls
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*    0        VDD ramps in 1 us with PD low, 40 us
*   41        VDD to 0 V in 1 us, 10 us off
*   52        VDD ramps in 1 ms with PD low, 40 us
* 1092        VDD to 0 V in 1 us, PD high at 1093, 10 us off
* 1103        VDD ramps in 10 us with PD high, 20 us
* 1133        PD falls, 40 us (end 1173)

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 1u {vdd} 41u {vdd} 42u 0 52u 0 1052u {vdd} 1092u {vdd}
+                    1093u 0 1103u 0 1113u {vdd})
VPD     PDSRC  0     pwl(0 0 1093u 0 1093.002u {vdd} 1133u {vdd} 1133.002u 0)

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
tran 10n 1173u 0 1u

let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* figures by poibias.post startup
wrdata startup.dat vdd pd rdy io0 io1 io2 io3
.endc
.end
