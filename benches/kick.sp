* kick: poibias_open with a 0 V meter from KO to the gate node. VDD ramps to the corner VDD in 10 us
* with PD high; PD falls at 15 us (a wake) and the macro settles to 60 us. Figures by poibias.post kick:
* the kick's leakage into NBG once running (leak_na), and the output share at which the kick releases
* on the wake (release_share, review finding R9), read at MK's gate KG rising through VDD/2.
.include ip/poibias_open.sp
* VDD from its source through 1 ohm; PD from a source swinging 0 to the corner VDD, 2 ns edges, through 10 kohm.
rsup vsrc vdd 1
rpd pdsrc pd 10k
vsup vsrc 0 pwl(0 0 10u {vdd})
vpd pdsrc 0 pwl(0 {vdd} 15u {vdd} 15.002u 0)
xdut vdd 0 pd io0 io1 io2 io3 rdy nb nb ko poibias_open
vk ko nb 0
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
tran 10n 60u 0 20n
let ik = i(vk)
let kg = v(xdut.xkick.kg)
let io0 = i(vm0)
let io1 = i(vm1)
let io2 = i(vm2)
let io3 = i(vm3)
wrdata kick.dat pd kg ik io0 io1 io2 io3
.endc
.end
