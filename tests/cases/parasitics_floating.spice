* floating, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_floating.spice   Emitter resistor on a floating piece
* ---------------------------------------------------------------------------
.subckt floating A VEE
XRE A__end net_3_7 VEE rsil l=1.585u w=1u
Rw0 A A__end 1
.ends floating
