set results $env(FLOW_RESULTS)

read_liberty $env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc finite {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name is not a finite number: $value"
    }
    return $value
}

# slack
set setup [finite setup_slack [worst_slack -max]]
set hold [finite hold_slack [worst_slack -min]]
puts [format "figure setup_slack_ns %.3f" $setup]
puts [format "figure hold_slack_ns %.3f" $hold]

# power at the default activity
sta::with_output_to_variable power_report { report_power }
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power_report -> watts]} {
    error "no total in report_power"
}
puts [format "figure logic_power_mw %.4f" [expr {[finite power $watts] * 1e3}]]

# cells, without fill, decap and taps
set count 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    if {[string match *decap* [$master getName]]} continue
    incr count
}
puts "figure cells $count"
