* clock-input gates of the first divide-by-16 stage, so the q-side divider sees the i side's load
.subckt div16_input_load vdd vss clk
xm_latch vdd clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm_precharge vdd clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xm_evaluate vss clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm_output vss clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends div16_input_load
