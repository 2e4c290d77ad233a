# CRPR on a shared clock gate under a flat derate, in OpenSTA
# CRPR_LIBERTY lists the Liberty files to read, one cell each

foreach library $::env(CRPR_LIBERTY) {
    read_liberty $library
}
read_verilog designs/crpr.v
link_design crpr
read_sdc designs/crpr.sdc

# one of -early and -late a command
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CRPR on, and said so, for codrift derate to read
sta::set_crpr_enabled 1
puts "crpr enabled [sta::crpr_enabled]"
report_checks -path_delay max -to capture/D -format full_clock_expanded -digits 9
report_checks -path_delay min -to capture/D -format full_clock_expanded -digits 9
