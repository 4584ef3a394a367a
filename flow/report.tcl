# Routed decoder timing and checks
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load both corners and the routed design
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_sdc $::env(DECODER_SDC)
read_spef $results/6_final.spef

# Worst setup and hold slack at each corner, with the constraints' derate
foreach corner {slow fast} {
    foreach {check flag} {setup -max hold -min} {
        set slack [sta::worst_slack $flag -corner $corner]
        puts "flow slack $corner $check = [format %.4f $slack]"
    }
}

# Ports that no timed path reaches
set untimed 0
foreach port [concat [all_inputs] [all_outputs]] {
    set paths [find_timing_paths -through $port -path_delay max]
    if {[llength $paths] == 0} {
        puts "untimed port [get_full_name $port]"
        incr untimed
    }
}
puts "flow untimed = $untimed"

# Design rule markers of the router's checker on the final layout
drt::check_drc -output_file $reports/final_drc.rpt
set markers missing
foreach category [[ord::get_db_block] getMarkerCategories] {
    if {[$category getName] eq "DRC"} {
        set markers [$category getMarkerCount]
    }
}
puts "flow drc = $markers"

# Antenna violations
puts "flow antenna = [check_antennas -report_file $reports/final_antenna.rpt]"

# Signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] ni {SIGNAL CLOCK}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "flow unrouted = $unrouted"
