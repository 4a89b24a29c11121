* datasheet footprint test block
.subckt blk A B VDD VSS
XM1     A      B     VSS   VSS   sg13_lv_nmos  w=2u    l=1u    $ (2.6)(2.0) = 5.2
XM2     A      B     VDD   VDD   sg13_lv_pmos  w=0.4u  l=0.13u
XR1     A      B     VSS   rppd          w=1u    l=8.4u  $ (1.6)(10.0) = 16
XC1     A      VSS   cap_cmim      w=8.8u
+                                  l=3.8u                  $ (10)(5) = 50
XSUB    A      B     VDD   VSS   other_cell
CW      A      VSS   1f
.ends blk
