# ---------------------------------------------------------------------------
# make_tracks.tcl             routing tracks of a buildcml block
# ---------------------------------------------------------------------------

# Read in place of the platform's make_tracks.tcl, because make_tracks adds
# to a layer's grid. Every layer keeps the platform's lines but Metal2, whose
# tracks sit on the cells' pin grid, 0.24 + 0.48 k from the die corner; the
# die corner sits at a multiple of 0.48.
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal2    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 3.48 -y_offset 0.0  -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
