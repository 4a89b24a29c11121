* poibias_rdy output share when RDY rises on a wake
* ================================================================================================
* rdy.sp   drawn ready detector on a waking core, PB lagging
* ================================================================================================
.include ip/poibias_core.sp

* ---- supply ------------------------------------------------------------------------------------
VSUP    VSRC   0     pwl(0 0 2u {vdd})
RSUP    VSRC   VDD   1m

* ---- power-down inputs, released at the wake (3 us) --------------------------------------------
VPDI    PDISRC 0     pwl(0 0 2u {vdd} 3u {vdd} 3.002u 0)
VPDB    PDBSRC 0     pwl(0 0 3u 0 3.002u {vdd})
RPDI    PDISRC PDI   10k
RPDB    PDBSRC PDB   10k

* ---- waking core -------------------------------------------------------------------------------
* The kick cell is not here, so the bench lifts NBG once at the wake and then lets go.
XCORE   VDD    0     NBG   NBG   PB    VDD   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_core
ISTART  0      NBG   pwl(0 0 3u 0 3.05u 5u 3.5u 5u 3.55u 0)

* PB reaches the detector and the output through about 270 kohm into their gates (about 1.5 pF),
* so the output side trails NBG by a few hundred ns: the case that comparator L must catch.
XLAG    PB     PBD   0     rhigh         w=0.5u  l=100u

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     NBG   PBD   PDI   PDB   RDY   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_rdy
.include benches/trim.inc
CRDY    RDY    0     20f

* ---- one output, four units on the lagging PB, into its next stage -----------------------------
XOA     IO     PBD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XOB     IO     PBD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XOC     IO     PBD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
XOD     IO     PBD   VDD   VDD   sg13_lv_pmos  w=8u    l=4u
VM      IO     L     0
XL      L      L     0     0     sg13_lv_nmos  w=4u    l=1u
CL      L      0     1p
CW      L      0     50f

* ---- run ---------------------------------------------------------------------------------------
* The figures come from rdy.dat (python3 -m poibias.post rdy); a run cut short leaves a window
* under 20 us there, which fails.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vdd) v(pdi) v(rdy) v(nbg) v(pbd) vm#branch
tran 10n 25u 0 20n
let vdd = v(vdd)
let pd = v(pdi)
let rdy = v(rdy)
let io = i(vm)
wrdata rdy.dat vdd pd rdy io
.endc
.end
