* poibias beta-multiplier loop gain
* ================================================================================================
* loopgain.sp   core loop gain, opened between NBD and NBG
* ================================================================================================
.include ip/poibias_open.sp

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     {vdd}
VPD     PDSRC  0     0

* ---- device under test, KO on NBG --------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   NBD   NBG   NBG   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_open
.include benches/enables.inc
.include benches/trim.inc
CWNBG   NBG      0     30f                                   $ as wires.inc, on poibias_open
CWPB    XDUT.PB  0     30f

* ---- probe from NBD (x) to NBG (y) -------------------------------------------------------------
VPRB    NBG    NBD   dc 0 ac {avp}
IPRB    0      NBG   dc 0 ac {aip}
.param avp=1 aip=0

* ---- loads -------------------------------------------------------------------------------------
.include benches/load.inc

* ---- operating point ---------------------------------------------------------------------------
* The loop also rests at zero current, so the solver is started at the running state.
.nodeset v(nbd)=0.4 v(nbg)=0.4 v(xdut.pb)={vdd-0.6}

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
op
let icore = -i(vsup) - i(vm0) - i(vm1) - i(vm2) - i(vm3)
let core_ua = icore*1e6
let iout = i(vm0)*1e6
echo "core_ua = $&core_ua"
echo "iout0_ua = $&iout"

* voltage injection
ac dec 20 1 10g
let tv = v(nbd)/v(nbg)

* current injection
alterparam avp=0
alterparam aip=1
reset
ac dec 20 1 10g
let ip = -i(vprb)
let ti = ip/(ip + 1)

* Middlebrook's double injection, peak over 1 Hz to 10 GHz
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti - 2)
let tmag = mag(tl)
let pk = vecmax(tmag)

* An operating point at zero current has no gain and would pass, so its peak is forced to 99.
if op1.iout < 5
  let pk = 99
end
echo "peak = $&pk"
.endc
.end
