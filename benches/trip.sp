* trip: the ready detector's trip shares in DC, at the macro's own final bias; figures by
* poibias.post trip (f_share, l_share). A guard on the detector's ratios: an L replica at the wrong
* scale trips L at 0.45 of final instead of 0.9 (review), and comparator delay hides it in a wake.
* xref, the closed macro, is powered up (10 us ramp, settled to 60 us) for its final NBG and PB. A
* forced copy of the macro then takes two DC sweeps, its outputs and RDY loaded as xref's:
*   F: NBG (= NBD = KO) from 0 up to xref's final NBG, PB left to the core's P2 diode: F trips,
*      L and H already high. Written to trip_f.dat.
*   L: NBG held at xref's final NBG, PB from VDD down to xref's final PB (the outputs lagging NBG):
*      L trips, F and H already high. Written to trip_l.dat.
* Each file: v-sweep, rdy, io0 (IOUT0), io0ref (xref's final IOUT0, which the sweep's end must
* meet) and fo, lo, hb (the detector's gate inputs: the others must be high where RDY rises).
* Resolution: RDY crosses the rail within one step, where IOUT0 moves 0.04 to 0.08% of final (F)
* and 0.08 to 0.14% (L) over tt, slow and fast. With the L replica at an earlier plan's quarter
* scale (one unit on 4R'', tried on a scratch copy of poibias_rdy) this bench gave l_share 0.45 at
* tt; as drawn, 0.91.
.include ip/poibias_open.sp
.include ip/poibias.sp

*** xref: the closed macro with the plan's bench surroundings
* VDD from its source through 1 ohm (a ramp: in the DC sweeps it is 0 V and xref is off); PD through
* 10 kohm from a 0 V source.
rsup vsrc vdd 1
rpd pdsrc pd 10k
vsup vsrc 0 pwl(0 0 10u {vdd})
vpd pdsrc 0 0
xref vdd 0 pd io0 io1 io2 io3 rdy poibias
* Each output metered at the pin by a 0 V source; after it the next stage: a diode-connected
* sg13_lv_nmos W 4 / L 1, 1 pF and the wire load (review finding R1).
vm0 io0 l0 0
vm1 io1 l1 0
vm2 io2 l2 0
vm3 io3 l3 0
xl0 l0 l0 0 0 sg13_lv_nmos w=4u l=1u
xl1 l1 l1 0 0 sg13_lv_nmos w=4u l=1u
xl2 l2 l2 0 0 sg13_lv_nmos w=4u l=1u
xl3 l3 l3 0 0 sg13_lv_nmos w=4u l=1u
cl0 l0 0 1p
cl1 l1 0 1p
cl2 l2 0 1p
cl3 l3 0 1p
cw0 l0 0 50f
cw1 l1 0 50f
cw2 l2 0 50f
cw3 l3 0 50f
* RDY into 20 fF.
crdy rdy 0 20f

*** The forced copy: poibias_open's instance lines at the top level (a test fixture, not IP), so
*** that NBG and PB are bench nodes. NBD and KO are joined to NBG, as in poibias.
* Its own VDD, {vdd} through 1 ohm; PD through 10 kohm from a 0 V source.
rsupd vsrcd vddd 1
vsupd vsrcd 0 {vdd}
rpdd pdsrcd pdd 10k
vpdd pdsrcd 0 0
XCORE vddd 0 nbg nbg pb pdb poibias_core
XKICK vddd 0 pb pdb nbg poibias_kick
XPD   vddd 0 pdd pdi pdb nbg pb poibias_pd
XMIR  vddd pb iod0 iod1 iod2 iod3 poibias_mirror
XRDY  vddd 0 nbg pb pdi pdb rdyd poibias_rdy
CWNBG nbg 0 30f
CWPB  pb  0 30f
* NBG forced by vg (0 V until the sweeps). PB reaches vp through rpf: 1 Tohm (open, 1 pA at most)
* while PB is left to the core, altered to 1 mohm for the L sweep.
vg nbg 0 0
rpf pb pbf 1e12
vp pbf 0 {vdd}
* The same loads as xref's.
vmd0 iod0 ld0 0
vmd1 iod1 ld1 0
vmd2 iod2 ld2 0
vmd3 iod3 ld3 0
xld0 ld0 ld0 0 0 sg13_lv_nmos w=4u l=1u
xld1 ld1 ld1 0 0 sg13_lv_nmos w=4u l=1u
xld2 ld2 ld2 0 0 sg13_lv_nmos w=4u l=1u
xld3 ld3 ld3 0 0 sg13_lv_nmos w=4u l=1u
cld0 ld0 0 1p
cld1 ld1 0 1p
cld2 ld2 0 1p
cld3 ld3 0 1p
cwd0 ld0 0 50f
cwd1 ld1 0 50f
cwd2 ld2 0 50f
cwd3 ld3 0 50f
crdyd rdyd 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xref.nb) v(xref.xopen.pb) vm0#branch vsrc
save v(rdyd) vmd0#branch v(xrdy.fo) v(xrdy.lo) v(xrdy.hb)
* xref's power-up; its final NBG, PB and IOUT0 and the corner's VDD from the last point.
tran 10n 60u 0 200n
let nbgv = v(xref.nb)[length(time) - 1]
let pbv = v(xref.xopen.pb)[length(time) - 1]
let io0v = i(vm0)[length(time) - 1]
let vddv = v(vsrc)[length(time) - 1]
* Sweeps of 4000 equal steps. ngspice hands a vector to a command with 6 digits, so each sweep
* stops 1e-5 of its span past its end: its last point is its 4000th step, within a few uV of xref's.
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
echo trip: xref final NBG $nbgv V, PB $&pbv V, IOUT0 $io0v A
* F: NBG up from 0, PB left to the core.
dc vg 0 $fstop $fstep
let rdy = v(rdyd)
let io0 = i(vmd0)
let io0ref = 0 * io0 + $io0v
let fo = v(xrdy.fo)
let lo = v(xrdy.lo)
let hb = v(xrdy.hb)
wrdata trip_f.dat rdy io0 io0ref fo lo hb
* L: NBG at its final value, PB forced down from VDD.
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
