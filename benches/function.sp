* function: the macro through the plan's whole sequence; figures by poibias.post function.
* Sequence (times in us; edges of PD 2 ns; VDD ramps linear):
*   0     VDD ramps to the corner VDD in 10 us with PD high; held to 50 (first PD-high window, 40 us)
*   50    PD falls (wake 1), low 30 us;  80 PD high 20 us;  100 PD falls (wake), low 30 us
*   130   PD pulse 3 ns, low 30 us;  160.003 pulse 20 ns, low 30 us;  190.023 pulse 200 ns, low 30 us
*   220.223 PD high 20 us;  240.223 PD falls (wake 2)
*   240.323 PD raised before the kick releases, 5 us;  245.323 PD falls (wake)
*   246.323 PD raised at about RDY (tt), 5 us;  251.323 PD falls (wake)
*   252.523 PD raised at about 90% settled (tt), 5 us;  257.523 PD falls, low 30 us
*   287.523 brown-out with PD low: VDD to 0 V in 1 us, 10 us at 0 V, 1 us ramp back, 30 us
*   329.523 brown-out: VDD to 0.6 V in 1 us, 10 us there, 1 us back, 30 us
*   371.523 VDD off in 1 us, 10 us off, 1 ms ramp, then 40 us (end 1423.523)
.include ip/poibias_open.sp
.include ip/poibias.sp
* VDD from its source through 1 ohm; PD from a source swinging 0 to the corner VDD, 2 ns edges, through 10 kohm.
rsup vsrc vdd 1
rpd pdsrc pd 10k
vsup vsrc 0 pwl(0 0 10u {vdd} 287.523u {vdd} 288.523u 0 298.523u 0 299.523u {vdd}
+ 329.523u {vdd} 330.523u 0.6 340.523u 0.6 341.523u {vdd}
+ 371.523u {vdd} 372.523u 0 382.523u 0 1382.523u {vdd} 1423.523u {vdd})
vpd pdsrc 0 pwl(0 {vdd} 50u {vdd} 50.002u 0 80u 0 80.002u {vdd} 100u {vdd} 100.002u 0
+ 130u 0 130.002u {vdd} 130.003u {vdd} 130.005u 0
+ 160.003u 0 160.005u {vdd} 160.023u {vdd} 160.025u 0
+ 190.023u 0 190.025u {vdd} 190.223u {vdd} 190.225u 0
+ 220.223u 0 220.225u {vdd} 240.223u {vdd} 240.225u 0
+ 240.323u 0 240.325u {vdd} 245.323u {vdd} 245.325u 0
+ 246.323u 0 246.325u {vdd} 251.323u {vdd} 251.325u 0
+ 252.523u 0 252.525u {vdd} 257.523u {vdd} 257.525u 0)
xdut vdd 0 pd io0 io1 io2 io3 rdy poibias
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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 10n 1423.523u 0 1u
let ivdd = -i(vsup)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata function.dat vdd pd rdy io0 io1 io2 io3 ivdd
.endc
.end
