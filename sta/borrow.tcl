# Latch time borrowing in OpenSTA: the rising path to the latch's D and on to the capturing flop
# BORROW_LIBERTY lists the Liberty files, BORROW_TOP names the module of designs/borrow.v

foreach library $::env(BORROW_LIBERTY) {
    read_liberty $library
}
read_verilog designs/borrow.v
link_design $::env(BORROW_TOP)
read_sdc designs/borrow.sdc

puts "borrow report latch"
report_checks -path_delay max -rise_to latch/D -format full_clock_expanded -digits 9
puts "borrow report capture"
report_checks -path_delay max -rise_to capture/D -format full_clock_expanded -digits 9
