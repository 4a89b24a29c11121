* poibias_mirror gain against a 10 uA reference
* ================================================================================================
* mirror.sp   worst output of the mirror bank against 2 x 10 uA
* ================================================================================================

* ---- supply ------------------------------------------------------------------------------------
VSUP    VSRC   0     pwl(0 0 2u {vdd})
RSUP    VSRC   VDD   1m

* ---- reference: 10 uA into a diode of two core PMOS units --------------------------------------
IREF    PB     0     pwl(0 0 2u 10u)
XP2A    PB     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XP2B    PB     PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    PB    IO0   IO1   IO2   IO3   0     EN0   EN1   EN2   EN3   0     poibias_mirror
.include benches/enables.inc

* ---- outputs metered at the pin, then the next stage -------------------------------------------
VM0     IO0    L0    0
VM1     IO1    L1    0
VM2     IO2    L2    0
VM3     IO3    L3    0
XL0     L0     L0    0     0     sg13_lv_nmos  w=4u    l=1u
XL1     L1     L1    0     0     sg13_lv_nmos  w=4u    l=1u
XL2     L2     L2    0     0     sg13_lv_nmos  w=4u    l=1u
XL3     L3     L3    0     0     sg13_lv_nmos  w=4u    l=1u
CL0     L0     0     1p
CL1     L1     0     1p
CL2     L2     0     1p
CL3     L3     0     1p
CW0     L0     0     50f
CW1     L1     0     50f
CW2     L2     0     50f
CW3     L3     0     50f

.control
set num_threads=1
save i(vm0) i(vm1) i(vm2) i(vm3)
tran 20n 10u

* Finals are read from the last point, not by meas: a run cut short prints no figure at all.
let last = length(time) - 1
if time[last] < 9.99u
  echo "mirror: transient ended at $&time[last] s"
else
  compose iout values i(vm0)[last] i(vm1)[last] i(vm2)[last] i(vm3)[last]
  let gain_err_pct = 100 * vecmax(abs(iout / 20u - 1))
  print iout
  echo "gain_err_pct = $&gain_err_pct"
end
.endc
.end
