set ref_period 6.4
set logic_period [expr {2 * $ref_period}]

# clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The tree builder leaves a clock on the divider's own output without a tree, so the flow adds the buffer
# logic_clk_root after the divider and the logic clock starts there. Until it exists the divider's output serves.
set logic_root [get_pins -quiet logic_clk_root/X]
if {[llength $logic_root] == 0} {
  set logic_root [get_pins -of_objects [get_nets logic_clk] -filter "direction == output"]
}
create_generated_clock -name logic_clk -source [get_ports ref_clk] -divide_by 2 $logic_root

# logic_clk as the chip sees it at the pin, which times the register port
create_generated_clock -name logic_clk_port -source [get_ports ref_clk] -divide_by 2 [get_ports logic_clk]

create_clock -name div_clk -period $ref_period [get_ports div_clk]

# The pulse checks are clocked at the end of their delay lines. A clock on up or dn would let the tree builder
# buffer the line and move the threshold.
create_clock -name up_check -period $ref_period [get_pins up_check.delay.second/X]
create_clock -name dn_check -period $ref_period [get_pins dn_check.delay.second/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# register port
# The register master runs on logic_clk as it leaves the pin, and it and its wiring take 40% of the period on
# each side.
set port_share 0.4
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*]}]
set_input_delay -clock logic_clk_port -max [expr {$port_share * $logic_period}] $register_inputs
set_input_delay -clock logic_clk_port -min 0 $register_inputs
set_output_delay -clock logic_clk_port -max [expr {$port_share * $logic_period}] $register_outputs
set_output_delay -clock logic_clk_port -min 0 $register_outputs

# analog controls
# The analog blocks follow these levels in microseconds and do not sample them, so each has only to settle
# within half a logic period of its edge.
set controls [get_ports {bank[*] cp_trim[*] bias_en vco_en cp_en preset locked search_fail ref_lost}]
set_output_delay -clock logic_clk -max [expr {0.5 * $logic_period}] $controls
set_output_delay -clock logic_clk -min 0 $controls

# asynchronous inputs
# Each meets a synchroniser, the divider's reset or a pulse check first. The clock named here only gives the
# path a start, and the bound of one reference period replaces its check.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_input_delay -clock logic_clk 0 [get_ports {comp_hi comp_lo}]
set_input_delay -clock up_check 0 [get_ports up]
set_input_delay -clock dn_check 0 [get_ports dn]
set asynchronous [get_ports {rst_n comp_hi comp_lo up dn}]
set_max_delay -ignore_clock_latency $ref_period -from $asynchronous
set_false_path -hold -from $asynchronous

# clock crossings
# div_clk is asynchronous to the reference, and the pulse checks are asynchronous to everything. Every crossing
# passes a two-flop synchroniser, or for the count a toggle handshake that holds the value for two logic cycles
# at least, so it keeps a bound of one reference period and no hold check.
foreach {launch capture} {
  logic_clk div_clk
  div_clk logic_clk
  logic_clk up_check
  up_check logic_clk
  logic_clk dn_check
  dn_check logic_clk
} {
  set_max_delay -ignore_clock_latency $ref_period -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
