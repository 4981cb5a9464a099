# SPDX-License-Identifier: Apache-2.0
# Figures of the routed conv at one Liberty corner, read by measure/flow.py.
# FLOW_RESULTS is the flow's results folder, FLOW_LIB the Liberty file and
# FLOW_MODE either timing or power.

set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $results/6_final.sdc

if { $::env(FLOW_MODE) == "power" } {
    # ckp and ckn at the mean ring frequency at tt, FS at 20 kHz
    set ring_mhz 4.12
    set fs_khz 20.0
    create_clock -name ckp -period [expr {1000.0 / $ring_mhz}] [get_ports ckp]
    create_clock -name ckn -period [expr {1000.0 / $ring_mhz}] [get_ports ckn]
    create_clock -name fs -period [expr {1.0e6 / $fs_khz}] [get_ports fs]
}

set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

if { $::env(FLOW_MODE) == "timing" } {
    puts "setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
    puts "hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
    puts "setup_violations [sta::endpoint_violation_count max]"
    puts "hold_violations [sta::endpoint_violation_count min]"
    puts "slew_violations [sta::max_slew_violation_count]"
    puts "cap_violations [sta::max_capacitance_violation_count]"
    puts "antenna_violations [check_antennas]"
    report_checks -path_delay max -group_path_count 3
    report_checks -path_delay min -group_path_count 3
} else {
    # One Gray bit toggles on each ring edge, bit i on every 2^(i+1)th, so
    # the counters' own outputs get those densities. PD stays put, and the
    # rest follows OpenSTA's propagation from them. Densities are given per
    # Liberty time unit (ns), not per second.
    set_power_activity -input_ports [get_ports pd] -activity 0.0
    foreach cell [get_cells *] {
        if { [regexp {^counter_[pn]\.gray\[([0-9]+)\]} [get_full_name $cell] -> bit] } {
            set density [expr {$ring_mhz * 1e-3 / pow(2, $bit + 1)}]
            foreach pin [get_pins -of_objects $cell -filter "direction == output"] {
                set_power_activity -pins $pin -density $density
            }
        }
    }
    report_power
}
