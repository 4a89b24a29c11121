* poibias_core branch current into the next stage
* ================================================================================================
* core.sp   branch current of the core alone, copied by two PMOS units
* ================================================================================================

* ---- supply ------------------------------------------------------------------------------------
VSUP    VSRC   0     pwl(0 0 2u {vdd})
RSUP    VSRC   VDD   1m

* ---- device under test, loop closed through a meter, PD low -----------------------------------
XDUT    VDD    0     NBD   NBG   PB    VDD   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_core
.include benches/trim.inc
VLOOP   NBD    NBG   0

* The kick cell is not here, so the bench lifts NBG once the supply is up and then lets go.
ISTART  0      NBG   pwl(0 0 2u 0 2.1u 5u 3u 5u 3.1u 0)

* ---- next stage: a two-unit copy of P2 into a diode --------------------------------------------
XC2A    LD     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XC2B    LD     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
VM      LD     L     0
XL      L      L     0     0     sg13_lv_nmos  w=4u    l=1u
CL      L      0     1p

.control
set num_threads=1
save i(vm)
tran 20n 20u

* Finals are read from the last point, not by meas: a run cut short prints no figure at all.
let last = length(time) - 1
if time[last] < 19.99u
  echo "core: transient ended at $&time[last] s"
else
  let branch_ua = 1e6 * i(vm)[last]
  echo "branch_ua = $&branch_ua"
end
.endc
.end
