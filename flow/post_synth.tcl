# delay lines of the pulse checks
# The kit's delay cells are buffers to the resizer, which removed the first cell of each line in global
# placement and so lowered the pulse threshold.
set_dont_touch [get_cells {up_check.delay.* dn_check.delay.*}]

# buffer between the divider and the logic clock tree
# insert_buffer -load_pins fails on flip-flop names with brackets, so the buffer is wired in the database
set block [ord::get_db_block]
set source [$block findNet logic_clk]
set tree [odb::dbNet_create $block logic_clk_tree]
set buffer [odb::dbInst_create $block [[ord::get_db] findMaster sg13g2_buf_4] logic_clk_root]
foreach iterm [$source getITerms] {
  if {[get_property [get_pins [$iterm getName]] is_register_clock]} {
    $iterm disconnect
    $iterm connect $tree
  }
}
[$buffer findITerm A] connect $source
[$buffer findITerm X] connect $tree
set_dont_touch [get_cells logic_clk_root]

# the logic clock moves onto the new buffer
read_sdc $::env(PLL_CTRL_SDC)
