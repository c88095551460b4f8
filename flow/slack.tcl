read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)

# The flow's extraction rules are nominal. Scale capacitance to this corner's RC
# by the spread of the kit's other rule sets, as the sign-off tool does.
set source [open $::env(RESULTS)/6_final.spef]
set text [read $source]
close $source
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $::env(CAP_SCALE) PF" text]} {
    error "no C_UNIT line in 6_final.spef"
}
set spef $::env(RUN)/$::env(CORNER).spef
set target [open $spef w]
puts -nonewline $target $text
close $target
read_spef $spef

set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
