* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_nodes.spice      Transistor with three nodes
* ---------------------------------------------------------------------------
.subckt fault A A_N Y Y_N VCC VEE
Xqb Y A_N eb VEE npn13g2 nx=1
Xqa Y_N A ea npn13g2 nx=1
.ends fault
