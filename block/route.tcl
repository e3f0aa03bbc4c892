# ---------------------------------------------------------------------------
# route.tcl                   detailed routing of a placed block
# ---------------------------------------------------------------------------

# Run as: openroad -exit -no_init route.tcl, with TECH_LEF, CELL_LEFS,
# DEF_IN, DEF_OUT and REPORT_DIR in the environment.

foreach name {TECH_LEF CELL_LEFS DEF_IN DEF_OUT REPORT_DIR THREADS} {
    if {![info exists ::env($name)]} {
        puts "ROUTE-ERROR $name is not set"
        exit 2
    }
}

read_lef $::env(TECH_LEF)
foreach path $::env(CELL_LEFS) {
    read_lef $path
}
read_def $::env(DEF_IN)

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# The platform's lines for every layer but Metal2, whose tracks sit on the
# cells' pin grid (0.24 + 0.48 k from the die corner).
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal2    -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.48
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.42 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 3.48 -y_offset 0.0  -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

set_thread_count $::env(THREADS)
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -output_drc $::env(REPORT_DIR)/route_drc.rpt -verbose 1
write_def $::env(DEF_OUT)
