* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_noends.spice     Subcircuit cut off before its .ends
* ---------------------------------------------------------------------------
.subckt fault Y VCC VEE
XRL VCC Y__load VEE rppd l=0.695u w=1.25u
Rw0 Y Y__load 3
