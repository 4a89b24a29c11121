* poibias ready detector trip points
* ================================================================================================
* trip.sp   ready detector trip shares, swept in DC
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- reference macro ---------------------------------------------------------------------------
* VSUP is a ramp, so it sits at 0 V in the DC sweeps and xdut is off there.
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd})
VPD     PDSRC  0     0
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- forced copy -------------------------------------------------------------------------------
* The leaves of poibias_open are placed at the top level as a test fixture, so that NBG and PB
* are bench nodes. NBD and KO are joined to NBG, as in poibias.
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

* ---- forcing -----------------------------------------------------------------------------------
* VG holds NBG at 0 V until the sweeps. RPF leaves PB to the core at 1 Tohm (1 pA at most) and is
* altered to 1 mohm for the L sweep.
VG      NBG    0     0
RPF     PB     PBF   1e12
VP      PBF    0     {vdd}

* ---- loads, as on xdut -------------------------------------------------------------------------
VMD0    IOD0   LD0   0
VMD1    IOD1   LD1   0
VMD2    IOD2   LD2   0
VMD3    IOD3   LD3   0
XLD0    LD0    LD0   0     0     sg13_lv_nmos  w=4u    l=1u
XLD1    LD1    LD1   0     0     sg13_lv_nmos  w=4u    l=1u
XLD2    LD2    LD2   0     0     sg13_lv_nmos  w=4u    l=1u
XLD3    LD3    LD3   0     0     sg13_lv_nmos  w=4u    l=1u
CLD0    LD0    0     1p
CLD1    LD1    0     1p
CLD2    LD2    0     1p
CLD3    LD3    0     1p
CWD0    LD0    0     50f
CWD1    LD1    0     50f
CWD2    LD2    0     50f
CWD3    LD3    0     50f
CRDYD   RDYD   0     20f

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xdut.nb) v(xdut.xopen.pb) vm0#branch vsrc
save v(rdyd) vmd0#branch v(xrdy.fo) v(xrdy.lo) v(xrdy.hb)

* xdut powered up, finals from the last point
tran 10n 60u 0 200n
let nbgv = v(xdut.nb)[length(time) - 1]
let pbv = v(xdut.xopen.pb)[length(time) - 1]
let io0v = i(vm0)[length(time) - 1]
let vddv = v(vsrc)[length(time) - 1]

* Each sweep takes 4000 equal steps, so RDY crosses the rail within one step, where IOUT0 moves
* 0.04 to 0.08% of final (F) and 0.08 to 0.14% (L) over tt, slow and fast. ngspice hands a vector
* to a command with 6 digits, so each sweep is stopped 1e-5 of its span past its end to keep its
* 4000th step as its last point, within a few uV of xdut's.
let fstep = nbgv / 4000
let fstop = nbgv * (1 + 1e-5)
let lstep = (vddv - pbv) / 4000
let lstop = pbv - (vddv - pbv) * 1e-5
set fstep = $&fstep
set fstop = $&fstop
set lstep = $&lstep
set lstop = $&lstop
set vddv = $&vddv
set nbgv = $&nbgv
set io0v = $&io0v
echo trip: xdut final NBG $nbgv V, PB $&pbv V, IOUT0 $io0v A

* The trip shares are taken in DC because comparator delay in a wake hides a replica at the wrong
* scale. With L's replica at a quarter of its scale, l_share read 0.45 at tt.
* io0ref holds xdut's final IOUT0, which the last point of each sweep must meet.

* F sweep: NBG up from 0, PB left to the core
dc vg 0 $fstop $fstep
let rdy = v(rdyd)
let io0 = i(vmd0)
let io0ref = 0 * io0 + $io0v
let fo = v(xrdy.fo)
let lo = v(xrdy.lo)
let hb = v(xrdy.hb)
wrdata trip_f.dat rdy io0 io0ref fo lo hb

* L sweep: NBG at its final value, PB forced down from VDD
alter vg dc = $nbgv
alter rpf = 1m
dc vp $vddv $lstop -$lstep
let rdy = v(rdyd)
let io0 = i(vmd0)
let io0ref = 0 * io0 + $io0v
let fo = v(xrdy.fo)
let lo = v(xrdy.lo)
let hb = v(xrdy.hb)
wrdata trip_l.dat rdy io0 io0ref fo lo hb
.endc
.end
