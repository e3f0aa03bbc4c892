* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_statement.spice  Inductor, a statement of no extraction
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
XRL VCC Y__load VEE rppd l=0.695u w=1.25u
L1 Y Y__load 1n
.ends fault
