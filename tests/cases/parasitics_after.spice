* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_after.spice      Element after the .ends
* ---------------------------------------------------------------------------
.subckt fault Y VCC VEE
Rw0 Y Y__load 3
.ends fault
Rw1 Y Y__load 4
