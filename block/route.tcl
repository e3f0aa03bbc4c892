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

source [file join [file dirname [info script]] make_tracks.tcl]

# every signal pin of every instance must sit on a Metal2 track
set block [ord::get_db_block]
set die [$block getDieArea]
if {[expr {[$die xMin] % [$block micronsToDbu 0.48]}] != 0} {
    puts "ROUTE-ERROR die corner x = [$block dbuToMicrons [$die xMin]] is not a multiple of 0.48"
    exit 2
}
set grid [$block findTrackGrid [[ord::get_db_tech] findLayer Metal2]]
set tracks [dict create]
foreach x [$grid getGridX] {
    dict set tracks $x 1
}
set checked 0
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getSigType] ne "SIGNAL"} {
            continue
        }
        set box [$iterm getBBox]
        set centre [expr {([$box xMin] + [$box xMax]) / 2}]
        if {![dict exists $tracks $centre]} {
            puts "ROUTE-ERROR [$inst getName]/[[$iterm getMTerm] getName] at x = [$block dbuToMicrons $centre] is off the Metal2 tracks"
            exit 2
        }
        incr checked
    }
}
if {$checked == 0} {
    puts "ROUTE-ERROR no signal pin to check against the Metal2 tracks"
    exit 2
}
puts "pins on Metal2 tracks: $checked"

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

set_thread_count $::env(THREADS)
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -output_drc $::env(REPORT_DIR)/route_drc.rpt -verbose 1
write_def $::env(DEF_OUT)
