* loopgain: the beta-multiplier loop opened at the gate node. poibias_open with a two-run probe in
* series from NBD (x, N1's diode: the loop's output) to NBG (y, the gates: its input), KO tied to NBG,
* PD low. Run 1 injects a voltage (vprb), run 2 a current into y (iprb). With Tv = V(x)/V(y) from run 1,
* ip the probe current from x to y in run 2 and Ti = ip/(ip + 1), the loop transmission is
* T = (Tv Ti - 1)/(Tv + Ti - 2) (Middlebrook's double injection); peak = max |T| over 1 Hz to 10 GHz.
* The operating point is found from nodesets at the running state; the deck prints the core's supply
* current (core_ua) and forces peak to 99 if the loop sits at zero current, so a dead point fails.
.include ip/poibias_open.sp
* VDD from its source through 1 ohm; PD from a source swinging 0 to the corner VDD, 2 ns edges, through 10 kohm.
rsup vsrc vdd 1
rpd pdsrc pd 10k
vsup vsrc 0 {vdd}
vpd pdsrc 0 0
xdut vdd 0 pd io0 io1 io2 io3 rdy nbd nbg nbg poibias_open
vprb nbg nbd dc 0 ac {avp}
iprb 0 nbg dc 0 ac {aip}
.param avp=1 aip=0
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
.nodeset v(nbd)=0.4 v(nbg)=0.4 v(xdut.pb)={vdd-0.6}
.control
set num_threads=1
op
let icore = -i(vsup) - i(vm0) - i(vm1) - i(vm2) - i(vm3)
let core_ua = icore*1e6
let iout = i(vm0)*1e6
echo "core_ua = $&core_ua"
echo "iout0_ua = $&iout"
ac dec 20 1 10g
let tv = v(nbd)/v(nbg)
alterparam avp=0
alterparam aip=1
reset
ac dec 20 1 10g
let ip = -i(vprb)
let ti = ip/(ip + 1)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti - 2)
let tmag = mag(tl)
let pk = vecmax(tmag)
if op1.iout < 5
  let pk = 99
end
echo "peak = $&pk"
.endc
.end
