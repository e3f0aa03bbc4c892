* stage, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_stage.spice      Stage with every figure just past its budget
* ---------------------------------------------------------------------------
.subckt stage A A_N Y Y_N VB VCC VEE
XCP eb__plate ea__plate cap_cmim l=3.6u w=3.6u
XREA ea__end t__west VEE rsil l=1.585u w=1u
XREB eb__end t__east VEE rsil l=1.585u w=1u
XRLB VCC__load Y__load VEE rppd l=0.695u w=1.25u b=0 postsim=1
XRLA VCC__load Y_N__load VEE rppd l=0.695u w=1.25u b=0 postsim=1
Xqb Y A_N eb VEE npn13g2 nx=1
Xqa Y_N A ea VEE npn13G2 nx=1
Xqt t VB VEE VEE npn13g2 nx=1
Rw0 ea ea__end 1.32
Rw1 eb eb__end 0.8
Rw2 t t__west 0.7
Rw3 t t__east 0.7
Rw4 Y Y__via 4.05
Rw5 Y__via Y__load 9.0e+00
Rw6 Y__via Y__load 18
Rw7 Y_N Y_N__load 7.5
Rw8 VCC VCC__b 1
Rw9 VCC__b VCC__load 2
Rw10 VCC VCC__c 2
Rw11 VCC__c VCC__load 4
Rw12 VCC__b VCC__c 7
Cw0 Y Y__load 0.5f
Cw1 Y__load Y_N__load 0.3f
Cw2 Y VEE 1.2316f
Cw3 Y__load net_2_1 0.2f
Cw4 Y_N VEE 0.96118f
Cw5 A A_N 1e-16
Cw6 A VCC 1f
Cw7 A_N VCC__b 1.0e-15
Cw8 VB VEE 2f
Rfloat0 net_2_1 0 1e15
.ends stage
