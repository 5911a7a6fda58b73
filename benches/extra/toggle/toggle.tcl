# The toggle flop at 2 GHz with 45 and 55 % duty at each corner, with an ideal clock of 50 ps edges
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
foreach corner {slow_1p08V_125C typ_1p20V_25C fast_1p32V_m40C} {
    read_liberty $platform/lib/sg13g2_stdcell_$corner.lib
    read_verilog [file dirname [info script]]/toggle.v
    link_design toggle
    foreach high {0.225 0.275} {
        create_clock -name clock -period 0.5 -waveform [list 0 $high] [get_ports clock]
        set_input_transition 0.05 [get_ports clock]
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        set_load 0.005 [get_ports q]
        puts "== $corner, high for $high ns"
        report_checks -path_delay max -digits 3
        report_check_types -min_pulse_width -verbose -digits 3
    }
}
