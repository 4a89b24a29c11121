* poibias blocks woken by PD, for the model's fit
* ================================================================================================
* model_wake.sp   the five blocks, each on its own supply meter
* ================================================================================================

* ---- supply and PD -----------------------------------------------------------------------------
* PD is high while VDD ramps and for 20 us after, so that the last 10 us give the PD-high supply
* current; PD falls at 30 us and the blocks settle by 55 us.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 0 10u {vdd} 30u {vdd} 30.002u 0)

* ---- supply meters -----------------------------------------------------------------------------
VMC     VDD    VDDC  0
VMK     VDD    VDDK  0
VMP     VDD    VDDP  0
VMM     VDD    VDDM  0
VMR     VDD    VDDR  0

* ---- blocks under test -------------------------------------------------------------------------
XCORE   VDDC   0     NB    NB    PB    PDB   TG0   TG1   TG2   TG3   TG4   poibias_core
XKICK   VDDK   0     PB    PDB   NB    poibias_kick
XPD     VDDP   0     PD    PDI   PDB   NB    PB    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 poibias_pd
XMIR    VDDM   PB    IO0   IO1   IO2   IO3   0     EN0   EN1   EN2   EN3   PDI   poibias_mirror
.include benches/enables.inc
.include benches/trim.inc
XRDY    VDDR   0     NB    PB    PDI   PDB   RDY   TG0   TG1   TG2   TG3   TG4   poibias_rdy
CWNB    NB     0     30f                                        $ the wires of wires.inc
CWPB    PB     0     30f
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1n 55u 0 20n
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
let icore = i(vmc)
let ikick = i(vmk)
let ipd = i(vmp)
let imirror = i(vmm)
let irdy = i(vmr)
wrdata wake.dat vdd pd rdy io0 io1 io2 io3 icore ikick ipd imirror irdy
.endc
.end
