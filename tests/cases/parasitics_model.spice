* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_model.spice      Device of a model outside the kit set
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Xqb Y A_N eb VEE npn13g2 nx=1
Xm1 Y A VEE VEE nmos w=1u l=0.13u
.ends fault
