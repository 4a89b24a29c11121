* ================================================================================================
* load.inc   next stage on each output, and RDY's load
* ================================================================================================

* Each output is metered at the pin, then loaded as in use (review finding R1): a diode-connected
* W 4 / L 1 NMOS at the output's current density, 1 pF and 50 fF of wire.

* ---- meters ------------------------------------------------------------------------------------
VM0     IO0    L0    0
VM1     IO1    L1    0
VM2     IO2    L2    0
VM3     IO3    L3    0

* ---- next stage --------------------------------------------------------------------------------
XL0     L0     L0    0     0     sg13_lv_nmos  w=4u    l=1u
XL1     L1     L1    0     0     sg13_lv_nmos  w=4u    l=1u
XL2     L2     L2    0     0     sg13_lv_nmos  w=4u    l=1u
XL3     L3     L3    0     0     sg13_lv_nmos  w=4u    l=1u
CL0     L0     0     1p
CL1     L1     0     1p
CL2     L2     0     1p
CL3     L3     0     1p
CW0     L0     0     50f
CW1     L1     0     50f
CW2     L2     0     50f
CW3     L3     0     50f

* ---- ready flag --------------------------------------------------------------------------------
CRDY    RDY    0     20f
