# Power of the routed digital top from a gate-level activity record

read_liberty $::env(TYPICAL_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)

# Replace the constraint's clock by the simulated one
create_clock -name clk -period $::env(POWER_PERIOD_NS) [get_ports clk]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
read_vcd -scope power_bench/dut $::env(POWER_VCD)

# Count the nets by the origin of their activity
# Ahead of the clock gates, the tree takes its activity from the clock
# itself, which is the record's two edges a cycle.
array set origins {vcd 0 clock 0}
set nets 0
set drivers {}
foreach port [all_inputs] {
    lappend drivers [sta::get_port_pin $port]
}
foreach net [get_nets *] {
    lappend drivers {*}[lrange [get_pins -quiet -of_objects $net -filter "direction == output"] 0 0]
}
foreach driver $drivers {
    set origin [lindex [get_property $driver activity] 2]
    if {![info exists origins($origin)]} {
        set origins($origin) 0
    }
    incr origins($origin)
    incr nets
}
set other [expr {$nets - $origins(vcd) - $origins(clock)}]
puts "activity nets $nets vcd $origins(vcd) clock $origins(clock) other $other"

report_power -digits 4
