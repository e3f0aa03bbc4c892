* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_fields.spice     Wiring capacitor without a value
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Rw0 Y Y__load 3
Cw0 Y VEE
.ends fault
