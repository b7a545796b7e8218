* analog top of the pll: every leaf on transistors, joined with the coils and the estimated wire loads
* the logic-level inputs stand for pll_ctrl's outputs and are driven through kit buffers

.include div16_input_load.spice
.include pll_frame.spice

.subckt pll_analog vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo
+ bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset

* logic drivers and loop wire loads
xframe vdd vss bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset
+ b0 b1 b2 b3 t0 t1 en_bias div_rst_b en_cp pre ref_in ref_clk up up_b dn dn_b vtune vmid comp_hi comp_lo pll_frame

* bias
xbias vdd vss en_bias nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias

* oscillator, center taps on vdd
xqvco vdd vss tank_ip tank_in tank_qp tank_qn vdd vtune b0 b1 b2 b3 nbias_vco vvar qvco_core
xcoil tank_ip tank_in tank_qp tank_qn vdd coil_pair

* dividers; the q side is a working copy that loads the q tank as the i side loads the i tank
xdiv2_i vdd vss tank_ip tank_in d2_ip d2_in nbias_cml div2_cml
xdiv2_q vdd vss tank_qp tank_qn d2_qp d2_qn nbias_cml div2_cml
xdiv16 vdd vss d2_ip div_rst_b div_clk div16_tspc
xdiv16_load vdd vss d2_qp div16_input_load

* i/q buffers
xbuf_i vdd vss tank_ip tank_in i_p i_n nbias_cml iqbuf
xbuf_q vdd vss tank_qp tank_qn q_p q_n nbias_cml iqbuf

* reference path, pfd, pump, filter
* ref_en is a chip pin, never a pll_ctrl output, because the logic clock is ref_clk divided by two
xref vdd vss ref_in ref_clk ref_en refbuf
xpfd vdd vss ref_clk div_clk up up_b dn dn_b pfd
xcp vdd vss up up_b dn dn_b vtune iref_cp t0 t1 en_cp cp
xlpf vss vtune pre vmid lpf
xcomp vdd vss vtune nbias_comp comp_hi comp_lo vtcomp

* estimated wire loads
xw_qvco vss tank_ip tank_in tank_qp tank_qn vtune wires_qvco_core
xw_div2 vss d2_ip d2_in d2_qp d2_qn wires_div2_cml
xw_div16 vss div_clk wires_div16_tspc
xw_cp vss iref_cp wires_cp
xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias
xw_buf vss i_p i_n q_p q_n wires_iqbuf

* start-up states for simulation
* a perfectly balanced netlist rests at its symmetric operating point, so the tank, the divider latches and
* the pfd's set nodes are started off it; a real circuit leaves it on its own offsets and noise
.ic v(tank_ip)={vdd+0.05} v(tank_in)={vdd-0.05}
.ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd-0.4} v(xdiv2_q.qm_p)={vdd} v(xdiv2_q.qm_n)={vdd-0.4}
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}
.ends pll_analog

