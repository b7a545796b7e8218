read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
read_spef $::env(FINAL_SPEF)

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*]}]

puts "== setup"
report_worst_slack -max -digits 4
puts "== hold"
report_worst_slack -min -digits 4
puts "== register_input_setup"
report_checks -path_delay max -from $register_inputs -digits 4
puts "== register_output_setup"
report_checks -path_delay max -to $register_outputs -digits 4
puts "== register_input_hold"
report_checks -path_delay min -from $register_inputs -digits 4
puts "== register_output_hold"
report_checks -path_delay min -to $register_outputs -digits 4
puts "== unconstrained"
check_setup -verbose -unconstrained_endpoints
puts "== end"
