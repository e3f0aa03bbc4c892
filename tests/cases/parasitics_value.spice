* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_value.spice      Wiring resistor value not a number
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
XRL VCC Y__load VEE rppd l=0.695u w=1.25u
Rw0 Y Y__load 3.4.5
.ends fault
