# Timing of the routed PLL logic at one corner, with parasitics extracted by OpenRCX

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(LIBERTY)
read_db $::env(ODB)

# parasitics of the routed block
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(SPEF)
read_spef $::env(SPEF)

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# every endpoint must be constrained
check_setup -verbose

# cells without fill and area
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} { continue }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# the narrowest clock pulse against its flops' minimum width
set pulse_file [file rootname $::env(SPEF)]_pulse.rpt
report_check_types -min_pulse_width -digits 3 > $pulse_file
set pulse_report [read [open $pulse_file]]
puts $pulse_report
if {![regexp {([-0-9.]+) \((MET|VIOLATED)\)} $pulse_report -> pulse_slack]} {
    error "no minimum pulse width check in the report"
}

puts "corner_setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.3f [worst_slack -min]]"
puts "corner_pulse_slack_ns = $pulse_slack"
puts "corner_cells = $cells"
puts "corner_area_um2 = [format %.1f $area]"
