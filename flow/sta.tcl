read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_PATH)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# CONSTRAINTS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins > 1 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}
puts "unrouted nets $unrouted"

# CELLS
# Taps and fillers are left out.
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set microns [$block getDbUnitsPerMicron]
puts "logic cells $cells area [format %.1f [expr {$area / $microns / $microns}]]"

# POWER
# The phase enables are held still, as during a calibration: their 50 ns timing clocks
# would otherwise count as 20 MHz toggling. Other inputs keep the default activity.
if {$::env(POWER)} {
    delete_clock [get_clocks {ph_cath ph_anod}]
    set_power_activity -input_ports [get_ports {ph_cath ph_anod}] -activity 0
    report_power -digits 4
}
