* kit buffers on the logic-level pins and the estimated loads on the loop's own nets, shared by the three tops
.subckt pll_frame vdd vss bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset
+ b0 b1 b2 b3 t0 t1 en_bias div_rst_b en_cp pre ref_in ref_clk up up_b dn dn_b vtune vmid comp_hi comp_lo

* logic output drivers
xdrv_b0 b0 bank0 vdd vss sg13g2_buf_1
xdrv_b1 b1 bank1 vdd vss sg13g2_buf_1
xdrv_b2 b2 bank2 vdd vss sg13g2_buf_1
xdrv_b3 b3 bank3 vdd vss sg13g2_buf_1
xdrv_t0 t0 trim0 vdd vss sg13g2_buf_1
xdrv_t1 t1 trim1 vdd vss sg13g2_buf_1
xdrv_bias en_bias bias_en vdd vss sg13g2_buf_1
xdrv_vco div_rst_b vco_en vdd vss sg13g2_buf_1
xdrv_cp en_cp cp_en vdd vss sg13g2_buf_1
xdrv_pre pre preset vdd vss sg13g2_buf_1

* estimated wire loads
xw_ref vss ref_in ref_clk wires_refbuf
xw_pfd vss up up_b dn dn_b wires_pfd
xw_lpf vss vtune vmid wires_lpf
xw_comp vss comp_hi comp_lo wires_vtcomp
.ends pll_frame
