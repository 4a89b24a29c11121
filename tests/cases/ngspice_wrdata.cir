* poibias test case: a file written by ngspice wrdata (wr_singlescale, wr_vecnames), for the reader
* An RC step metered by a 0 V source; `ngspice -b ngspice_wrdata.cir` writes ngspice_wrdata.dat.
V1 a 0 PWL(0 0 0.1u 1.2)
R1 a b 10k
C1 b 0 10p
Vm b c 0
R2 c 0 100k
.tran 50n 1u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let pd = v(a)
let io0 = i(Vm)
wrdata ngspice_wrdata.dat pd io0 v(b)
.endc
.end
