* gm: the constant-gm property. IOUT0 feeds a diode of two core NMOS units (W 4 / L 2 each: the
* density of N1); a 1% current step into that diode gives its small-signal gm (dI/dV through the diode,
* metered apart from the step). Run at -20, 27 and 85 C at the corner's process and VDD; the deck writes
* gm.dat (temp, gm) and poibias.post gm prints the largest deviation from 27 C.
.include ip/poibias_open.sp
.include ip/poibias.sp
* VDD from its source through 1 ohm; PD from a source swinging 0 to the corner VDD, 2 ns edges, through 10 kohm.
rsup vsrc vdd 1
rpd pdsrc pd 10k
vsup vsrc 0 pwl(0 0 10u {vdd})
vpd pdsrc 0 0
xdut vdd 0 pd io0 io1 io2 io3 rdy poibias
vm0 io0 l0 0
vmd l0 ld 0
xga ld ld 0 0 sg13_lv_nmos w=4u l=2u
xgb ld ld 0 0 sg13_lv_nmos w=4u l=2u
cl0 l0 0 1p
cw0 l0 0 50f
* The step: 1% of the 20 uA output, 10 ns edge at 40 us.
istep 0 l0 pwl(0 0 40u 0 40.01u 0.2u)
vm1 io1 l1 0
vm2 io2 l2 0
vm3 io3 l3 0
xl1 l1 l1 0 0 sg13_lv_nmos w=4u l=1u
xl2 l2 l2 0 0 sg13_lv_nmos w=4u l=1u
xl3 l3 l3 0 0 sg13_lv_nmos w=4u l=1u
cl1 l1 0 1p
cl2 l2 0 1p
cl3 l3 0 1p
crdy rdy 0 20f
.control
set num_threads=1
echo "temp gm" > gm.dat
foreach t -20 27 85
  option temp=$t
  tran 10n 60u 0 200n
  meas tran ia avg i(vmd) from=35u to=40u
  meas tran ib avg i(vmd) from=55u to=60u
  meas tran va avg v(ld) from=35u to=40u
  meas tran vb avg v(ld) from=55u to=60u
  let g = (ib - ia)/(vb - va)
  echo "$t $&g" >> gm.dat
  destroy all
end
.endc
.end
