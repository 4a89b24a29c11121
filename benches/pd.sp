* poibias_pd drawn, one output's current with PD high
* ================================================================================================
* pd.sp   one output's units on PB clamped by the drawn PD buffer
* ================================================================================================

* ---- supply, and PD high from the start -------------------------------------------------------
VSUP    VSRC   0     pwl(0 0 2u {vdd})
RSUP    VSRC   VDD   1m
VPD     PDSRC  0     pwl(0 0 2u {vdd})
RPD     PDSRC  PD    10k

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    PDI   PDB   NBG   PB    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TG0 TG1 TG2 TG3 TG4 poibias_pd
.include benches/trim.inc

* ---- NBG as in the macro, about 3 pF -----------------------------------------------------------
* The core's cap_cmim and its four N2 gates, and one more cap_cmim for the detector's replicas.
XCNBG   NBG    0     cap_cmim      w=30u   l=30u
XCREP   NBG    0     cap_cmim      w=30u   l=30u
XN2     0      NBG   0     0     sg13_lv_nmos  w=16u   l=2u

* ---- PB as in the macro, about 5 pF running ----------------------------------------------------
* Fifteen core units' worth of gate (the core, the other outputs and the detector), then the
* output under test.
XPG1    VDD    PB    VDD   VDD   sg13_lv_pmos  w=40u   l=4u
XPG2    VDD    PB    VDD   VDD   sg13_lv_pmos  w=40u   l=4u
XPG3    VDD    PB    VDD   VDD   sg13_lv_pmos  w=40u   l=4u

* ---- one output's four units, metered at the pin into the standard load ------------------------
XU0A    IO0    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XU0B    IO0    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XU0C    IO0    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XU0D    IO0    PB    VDD   VDD   sg13_lv_pmos  w=8u    l=4u
VM0     IO0    L0    0
XL0     L0     L0    0     0     sg13_lv_nmos  w=4u    l=1u
CL0     L0     0     1p
CW0     L0     0     50f

.control
set num_threads=1
save i(vm0)
tran 20n 20u

* Read from the run's end, not by meas: a run cut short prints no figure at all.
let last = length(time) - 1
if time[last] < 19.99u
  echo "pd: transient ended at $&time[last] s"
else
  let late = time ge 15u
  let off_na = 1e9 * vecmax(abs(i(vm0)) * late)
  echo "off_na = $&off_na"
end
.endc
.end
