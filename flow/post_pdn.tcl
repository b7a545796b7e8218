# global_connect skips dont-touch cells, which would leave the delay lines and logic_clk_root unpowered
set protected {}
foreach inst [[ord::get_db_block] getInsts] {
  if {[$inst isDoNotTouch]} {
    lappend protected $inst
    $inst setDoNotTouch 0
  }
}
global_connect
foreach inst $protected {
  $inst setDoNotTouch 1
}
