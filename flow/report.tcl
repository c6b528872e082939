# Routed digital top at both corners

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst slack of each corner
foreach corner {slow fast} {
    puts "corner $corner setup_slack [format %.4f [sta::worst_slack -max -corner $corner]]"
    puts "corner $corner hold_slack [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# Report the gating check of every clock gate
proc gate_slack {pin kind corner} {
    set paths [find_timing_paths -to $pin -path_delay $kind -corner $corner]
    if {[llength $paths] == 0} {
        return untimed
    }
    return [format %.4f [get_property [lindex $paths 0] slack]]
}

foreach gate [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*" *] {
    set name [get_full_name $gate]
    set enable [get_pins $name/GATE]
    foreach corner {slow fast} {
        puts "clock_gate $name corner $corner setup_slack [gate_slack $enable max $corner]\
              hold_slack [gate_slack $enable min $corner]"
    }
}

# List ports and endpoints that the constraints leave out
check_setup -verbose

# Count the cells that carry logic, leaving out taps, fill and decaps
set cells 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "cells $cells area [format %.1f $area]"

report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
