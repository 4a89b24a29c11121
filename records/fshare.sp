* poibias comparator F's trip share on a sample's own operating point
* ================================================================================================
* fshare.sp   NBG swept up from 0 V with PB left to the core, in DC
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp

* The leaves of poibias_open are placed at the top level as in benches/trip.sp, with NBD and KO
* joined to NBG. There is no reference macro: under mismatch its draw is not the copy's, so the
* copy's own operating point is taken instead, where the current that VG carries into NBG changes
* sign (poibias.records post fshare).

* ---- forced copy -------------------------------------------------------------------------------
RSUPD   VSRCD  VDDD  1m
VSUPD   VSRCD  0     {vdd}
RPDD    PDSRCD PDD   10k
VPDD    PDSRCD 0     0
XCORE   VDDD   0     NBG   NBG   PB    PDB   TGD0  TGD1  TGD2  TGD3  TGD4  poibias_core
XKICK   VDDD   0     PB    PDB   NBG   poibias_kick
XPD     VDDD   0     PDD   PDI   PDB   NBG   PB    TRD0 TRD1 TRD2 TRD3 TRD4 TGD0 TGD1 TGD2 TGD3 TGD4 poibias_pd
XMIR    VDDD   PB    IOD0  IOD1  IOD2  IOD3  0     END   END   END   END   PDI   poibias_mirror
REND    VSRCD  END   10k
XRDY    VDDD   0     NBG   PB    PDI   PDB   RDYD  TGD0  TGD1  TGD2  TGD3  TGD4  poibias_rdy
RTRD0   0      TRD0  10k                                     $ the default code, as trim.inc
RTRD1   VSRCD  TRD1  10k
RTRD2   0      TRD2  10k
RTRD3   0      TRD3  10k
RTRD4   VSRCD  TRD4  10k
CWNBGD  NBG    0     30f
CWPBD   PB     0     30f

* ---- forcing and loads -------------------------------------------------------------------------
VG      NBG    0     0
VMD0    IOD0   LD0   0
VMD1    IOD1   LD1   0
VMD2    IOD2   LD2   0
VMD3    IOD3   LD3   0
XLD0    LD0    LD0   0     0     sg13_lv_nmos  w=4u    l=1u
XLD1    LD1    LD1   0     0     sg13_lv_nmos  w=4u    l=1u
XLD2    LD2    LD2   0     0     sg13_lv_nmos  w=4u    l=1u
XLD3    LD3    LD3   0     0     sg13_lv_nmos  w=4u    l=1u
CRDYD   RDYD   0     20f

* ---- run ---------------------------------------------------------------------------------------
* 0.1 mV steps, as fine as the trip bench's, past every corner's operating point (0.40 to 0.47 V)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vg 0 0.8 0.1m
let rdy = v(rdyd)
let io0 = i(vmd0)
let ig = i(vg)
let fo = v(xrdy.fo)
let lo = v(xrdy.lo)
let hb = v(xrdy.hb)
wrdata fshare.dat rdy io0 ig fo lo hb
.endc
.end
