* fault, hand-written in the form of signoff's extraction
* ---------------------------------------------------------------------------
* parasitics_empty.spice      Comments only
* ---------------------------------------------------------------------------
