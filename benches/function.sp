* poibias function sequence
* ================================================================================================
* function.sp   power-down, wake, ready and supply events in one run
* ================================================================================================
.include ip/poibias_open.sp
.include ip/poibias.sp
.include benches/wires.inc

* ---- sequence (us) -----------------------------------------------------------------------------
*    0        VDD ramps in 10 us, PD high to 42
*   42        wake 1, low 21;  63 PD high 10;  73 wake, low 21
*   94        PD pulses of 3 ns, 20 ns and 200 ns, each followed by 21 us low
*  157.223    PD high 10;  167.223 wake 2
*  167.323    PD raised before the kick releases, at about RDY, at about 90% settled (5 us each)
*  184.523    PD low from here on, 21 us
*  205.523    VDD to 0 V in 1 us, 10 us off, 1 us back, 21 us
*  238.523    VDD to 0.6 V in 1 us, 10 us there, 1 us back, 21 us
*  271.523    VDD to 0 V in 200 ns, 10 us off, 1 us back, 21 us
*  303.723    VDD sags to 0.4 V over 50 us and returns over 50 us, 21 us
*  424.723    VDD falls to 0.05 V in 125 us: the RDY floor sweep (end 549.723)
* The first PD-high window holds the 30 us that the power-down supply current needs. PD-low
* windows last 21 us, so that each stays eligible (20 us) between the PD crossings that bound it.

* ---- supply and PD -----------------------------------------------------------------------------
RSUP    VSRC   VDD   1m
RPD     PDSRC  PD    10k
VSUP    VSRC   0     pwl(0 0 10u {vdd} 205.523u {vdd} 206.523u 0 216.523u 0 217.523u {vdd}
+                    238.523u {vdd} 239.523u 0.6 249.523u 0.6 250.523u {vdd}
+                    271.523u {vdd} 271.723u 0 281.723u 0 282.723u {vdd}
+                    303.723u {vdd} 353.723u 0.4 403.723u {vdd}
+                    424.723u {vdd} 549.723u 0.05)
VPD     PDSRC  0     pwl(0 {vdd} 42u {vdd} 42.002u 0 63u 0 63.002u {vdd} 73u {vdd} 73.002u 0
+                    94u 0 94.002u {vdd} 94.003u {vdd} 94.005u 0
+                    115.003u 0 115.005u {vdd} 115.023u {vdd} 115.025u 0
+                    136.023u 0 136.025u {vdd} 136.223u {vdd} 136.225u 0
+                    157.223u 0 157.225u {vdd} 167.223u {vdd} 167.225u 0
+                    167.323u 0 167.325u {vdd} 172.323u {vdd} 172.325u 0
+                    173.323u 0 173.325u {vdd} 178.323u {vdd} 178.325u 0
+                    179.523u 0 179.525u {vdd} 184.523u {vdd} 184.525u 0)

* ---- device under test -------------------------------------------------------------------------
XDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   EN0   EN1   EN2   EN3   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias
.include benches/enables.inc
.include benches/trim.inc
.include benches/load.inc

* ---- run ---------------------------------------------------------------------------------------
* This bench alone runs at reltol 1e-4, not the configuration's 3e-5: its wakes and supply events
* took half of CI's time, and the looser setting keeps every figure (Design failures, F21). Its
* abstol is 1e-13, not 1e-12: at 1e-12 two slow seeds stopped at a wake's clamp release, where NBG
* sits a few nV from VSS and its currents are pA (F40).
.options reltol=1e-4 abstol=1e-13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
* Steps of up to 1 us stopped ngspice where a comparator switched in a slow supply ramp, and at
* reltol 1e-4 so did steps of 0.25 us (Design failures, F16, F21).
tran 10n 549.723u 0 0.1u
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata function.dat vdd pd rdy io0 io1 io2 io3 ivdd

* RDY floor from the closing ramp, which is quasi-static for the detector (8.2 to 10.2 mV/us).
* A DC sweep stopped at a fold of the macro below 0.14 V in 2 of 63 runs, and a stopped analysis
* fails the run.
let k = floor(mean(time lt 424.723u) * length(time))
let n = length(time) - 1
let tsweep = time[$&k, $&n]
let vsweep = v(vsrc)[$&k, $&n]
let rdysweep = v(rdy)[$&k, $&n]
setscale tsweep
wrdata floor.dat vsweep rdysweep
.endc
.end
