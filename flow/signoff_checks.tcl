# ----------------------------------------------------------------------------
# signoff_checks.tcl     slack, derate and checks of the routed decoder
# ----------------------------------------------------------------------------

set results $::env(RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# routed design, both corners, extracted wires
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# every path must be timed
foreach port [all_outputs] {
    set path [find_timing_paths -to $port -path_delay max]
    if {[llength $path] != 1} {
        puts stderr "no timed path to [get_full_name $port]"
        exit 1
    }
}

# worst slack over both corners
set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach corner {slow fast} {
    puts stderr "$corner: setup [worst_slack -max -corner $corner] ns, hold [worst_slack -min -corner $corner] ns"
}
report_checks -path_delay min_max -format full_clock_expanded > $::env(WORK)/checks.rpt

# Worst path delay inside the block, from the pin's external delay to the
# output, each way of the derate.
proc path_delay {delay_type corner} {
    set path   [find_timing_paths -path_delay $delay_type -corner $corner]
    set points [get_property $path points]
    set first  [get_property [lindex $points 0] arrival]
    set last   [get_property [lindex $points end] arrival]
    return [expr {$last - $first}]
}

# The derate is read back as the ratio of each corner's worst path with the
# SDC's derate to the same path once the derate is unset.
set derated {}
foreach corner {slow fast} {
    dict set derated $corner,max [path_delay max $corner]
    dict set derated $corner,min [path_delay min $corner]
}
unset_timing_derate
set derate_pct 100
foreach corner {slow fast} {
    set late  [expr {100.0 * ([dict get $derated $corner,max] / [path_delay max $corner] - 1)}]
    set early [expr {100.0 * (1 - [dict get $derated $corner,min] / [path_delay min $corner])}]
    puts stderr "$corner: late derate $late %, early derate $early %"
    set derate_pct [expr {min($derate_pct, $late, $early)}]
}

# Design rule and layout checks of the final design. The kit's Liberty sets
# no fanout limit, and OpenSTA's fanout count crashes without one.
set slew    [sta::max_slew_violation_count]
set cap     [sta::max_capacitance_violation_count]
set antenna [check_antennas]
set placement 0
if {[catch {check_placement -verbose} message]} {
    puts stderr $message
    set placement 1
}
puts stderr "slew $slew, cap $cap, antenna $antenna, placement $placement"

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts [format "derate_pct = %.2f" $derate_pct]
puts "check_errors = [expr {$slew + $cap + $antenna + $placement}]"
