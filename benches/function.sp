* poibias function sequence
* ================================================================================================
* function.sp   power-down, wake, ready and supply events in one run
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp

* ---- sequence (us) -----------------------------------------------------------------------------
*    0        VDD ramps in 10 us, PD high to 50
*   50        wake 1, low 30;  80 PD high 20;  100 wake, low 30
*  130        PD pulses of 3 ns, 20 ns and 200 ns, each followed by 30 us low
*  220.223    PD high 20;  240.223 wake 2
*  240.323    PD raised before the kick releases, at about RDY, at about 90% settled (5 us each)
*  257.523    PD low from here on, 30 us
*  287.523    VDD to 0 V in 1 us, 10 us off, 1 us back, 30 us
*  329.523    VDD to 0.6 V in 1 us, 10 us there, 1 us back, 30 us
*  371.523    VDD to 0 V in 200 ns, 10 us off, 1 us back, 30 us
*  412.723    VDD sags to 0.4 V over 50 us and returns over 50 us, 30 us
*  542.723    VDD off in 1 us, 10 us off, 1 ms ramp, 40 us
* 1593.723    VDD falls to 0.05 V in 500 us: the RDY floor sweep (end 2093.723)

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd} 287.523u {vdd} 288.523u 0 298.523u 0 299.523u {vdd}
+                    329.523u {vdd} 330.523u 0.6 340.523u 0.6 341.523u {vdd}
+                    371.523u {vdd} 371.723u 0 381.723u 0 382.723u {vdd}
+                    412.723u {vdd} 462.723u 0.4 512.723u {vdd}
+                    542.723u {vdd} 543.723u 0 553.723u 0 1553.723u {vdd} 1593.723u {vdd}
+                    2093.723u 0.05)
VPD     PDSRC  0     pwl(0 {vdd} 50u {vdd} 50.002u 0 80u 0 80.002u {vdd} 100u {vdd} 100.002u 0
+                    130u 0 130.002u {vdd} 130.003u {vdd} 130.005u 0
+                    160.003u 0 160.005u {vdd} 160.023u {vdd} 160.025u 0
+                    190.023u 0 190.025u {vdd} 190.223u {vdd} 190.225u 0
+                    220.223u 0 220.225u {vdd} 240.223u {vdd} 240.225u 0
+                    240.323u 0 240.325u {vdd} 245.323u {vdd} 245.325u 0
+                    246.323u 0 246.325u {vdd} 251.323u {vdd} 251.325u 0
+                    252.523u 0 252.525u {vdd} 257.523u {vdd} 257.525u 0)

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   poibias
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* Steps of up to 1 us stopped ngspice where a comparator switched in a slow supply ramp
* (Design failures, F16).
tran 10n 2093.723u 0 0.25u
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata function.dat vdd pd rdy io0 io1 io2 io3 ivdd

* RDY floor from the closing ramp, which is quasi-static for the detector (2.1 to 2.5 mV/us).
* A DC sweep stopped at a fold of the macro below 0.14 V in 2 of 63 runs, and a stopped analysis
* fails the run.
let k = floor(mean(time lt 1593.723u) * length(time))
let n = length(time) - 1
let tsweep = time[$&k, $&n]
let vsweep = v(vsrc)[$&k, $&n]
let rdysweep = v(rdy)[$&k, $&n]
setscale tsweep
wrdata floor.dat vsweep rdysweep
.endc
.end
