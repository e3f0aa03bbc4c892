* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_param.spice      Device parameter without a value
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
XRL VCC Y__load VEE rppd l=0.695u w=
Rw0 Y Y__load 3
.ends fault
