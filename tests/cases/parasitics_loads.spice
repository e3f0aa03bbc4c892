* loads, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_loads.spice      Two loads per output, in both orders
* ---------------------------------------------------------------------------
.subckt loads Y Y_N W Z
+ VCC VEE
XRL1 VCC Y__near VEE rppd l=0.695u w=1.25u b=0
XRL2 VCC Y__far VEE rppd l=0.695u w=1.25u b=0
XRL3 VCC Y_N__far VEE RPPD l=0.695u w=1.25u b=0
XRL4 VCC Y_N__near VEE rppd l=0.695u w=1.25u b=0
XRL5 VCC W VEE rppd l=0.695u w=1.25u b=0
XRL6 VCC Z__open VEE rppd l=0.695u w=1.25u b=0
Rw1 Y Y__near 3
Rw2 Y Y__far 5
Rw3 Y_N Y_N__far 5
Rw4 Y_N Y_N__near 3
Cw1 Y Y_N 0.1f
.ends loads
