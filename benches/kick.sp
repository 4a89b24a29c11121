* poibias start-up kick on a wake
* ================================================================================================
* kick.sp   kick leakage and release share on a wake
* ================================================================================================
.include ip/poibias_open.sp

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     pwl(0 {vdd} 15u {vdd} 15.002u 0)

* ---- device under test, kick metered into the gate node ----------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   NB    NB    KO    EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_open
.include benches/enables.inc
.include benches/trim.inc
CWNBG   NB       0     30f                                   $ as wires.inc, on poibias_open
CWPB    XDUT.PB  0     30f
VK      KO     NB    0
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 60u 0 20n
let ik = i(vk)
let kg = v(xdut.xkick.kg)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)

* poibias.post kick takes leak_na from IK over the last 5 us, and release_share from the outputs
* where MK's gate KG rises back through VDD/2 after PD falls.
wrdata kick.dat pd kg ik io0 io1 io2 io3
.endc
.end
