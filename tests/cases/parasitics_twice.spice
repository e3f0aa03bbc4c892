* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_twice.spice      Wiring resistor name given twice
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Rw0 Y Y__via 3
Rw0 Y__via Y__load 4
.ends fault
