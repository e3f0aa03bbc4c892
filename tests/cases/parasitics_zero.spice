* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_zero.spice       Wiring resistor of zero ohms
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Rw0 Y Y__via 3
Rw1 Y__via Y__load 0
.ends fault
