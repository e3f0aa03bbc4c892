* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_negative_cap.spice Wiring capacitor of negative value
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Rw0 Y Y__load 3
Cw0 Y VEE -1.2e-16
.ends fault
