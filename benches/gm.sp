* poibias constant-gm property
* ================================================================================================
* gm.sp   replica NMOS gm at three temperatures
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     0

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
* ---- IOUT0 into two core NMOS units at N1's density --------------------------------------------
VM0     IO0    L0    0
VMD     L0     LD    0
XGA     LD     LD    0     0     sg13_lv_nmos  w=4u    l=2u
XGB     LD     LD    0     0     sg13_lv_nmos  w=4u    l=2u
CL0     L0     0     1p
CW0     L0     0     50f

* The step (1% of the output, 10 ns edge at 40 us) joins IOUT0 between VM0 and VMD, so VMD
* meters the whole diode current.
ISTEP   0      L0    pwl(0 0 40u 0 40.01u 0.2u)

* ---- other outputs and RDY ---------------------------------------------------------------------
VM1     IO1    L1    0
VM2     IO2    L2    0
VM3     IO3    L3    0
XL1     L1     L1    0     0     sg13_lv_nmos  w=4u    l=1u
XL2     L2     L2    0     0     sg13_lv_nmos  w=4u    l=1u
XL3     L3     L3    0     0     sg13_lv_nmos  w=4u    l=1u
CL1     L1     0     1p
CL2     L2     0     1p
CL3     L3     0     1p
CRDY    RDY    0     20f

* ---- run ---------------------------------------------------------------------------------------
* The deck sets its own three temperatures, which replace the corner's.
.control
set num_threads=1
echo "temp gm" > gm.dat
* gm = dI/dV of the diode, 35 to 40 us against 55 to 60 us
foreach t -20 27 85
  option temp=$t
  tran 10n 60u 0 200n
  meas tran ia avg i(vmd) from=35u to=40u
  meas tran ib avg i(vmd) from=55u to=60u
  meas tran va avg v(ld) from=35u to=40u
  meas tran vb avg v(ld) from=55u to=60u
  let g = (ib - ia)/(vb - va)
  echo "$t $&g" >> gm.dat
  destroy all
end
.endc
.end
