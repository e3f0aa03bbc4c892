* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_nosubckt.spice   Elements without a .subckt line
* ---------------------------------------------------------------------------
XRL VCC Y__load VEE rppd l=0.695u w=1.25u
Rw0 Y Y__load 3
