* poibias_kick drawn, leakage into a running core's NBG
* ================================================================================================
* kick_drawn.sp   current from the drawn kick into NBG once the core runs
* ================================================================================================
.include ip/poibias_core.sp

* ---- supply and PDB ----------------------------------------------------------------------------
VSUP    VSRC   0     pwl(0 0 2u {vdd})
RSUP    VSRC   VDD   1m
VPDB    PDBSRC 0     pwl(0 0 2u {vdd})
RPDB    PDBSRC PDB   10k

* ---- core fixture, loop closed, lifted once as in core.sp --------------------------------------
XCORE   VDD    0     NBG   NBG   PB    PDB   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_core
ISTART  0      NBG   pwl(0 0 2u 0 2.1u 5u 3u 5u 3.1u 0)

* ---- next stage on PB: a two-unit copy of P2 into a diode --------------------------------------
XC2A    LD     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XC2B    LD     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XL      LD     LD    0     0     sg13_lv_nmos  w=4u    l=1u
CL      LD     0     1p

* ---- device under test, KO metered into NBG ----------------------------------------------------
XDUT    VDD    0     PB    PDB   KO    poibias_kick
.include benches/trim.inc
VK      KO     NBG   0

.control
set num_threads=1
save i(vk)
tran 20n 30u

* Finals are read from the run's end, not by meas: a run cut short prints no figure at all.
let last = length(time) - 1
if time[last] < 29.99u
  echo "kick: transient ended at $&time[last] s"
else
  linearize i(vk)
  let late = time ge 25u
  let leak_na = 1e9 * abs(mean(i(vk) * late) / mean(late))
  echo "leak_na = $&leak_na"
end
.endc
.end
