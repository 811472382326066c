# one corner's Liberty alone on the final netlist and parasitics
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_NETLIST)
link_design sar_cal
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

puts "worst_setup = [format %.4f [worst_slack -max]]"
puts "worst_hold = [format %.4f [worst_slack -min]]"
exit
