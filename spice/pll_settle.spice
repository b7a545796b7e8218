* settling top of the pll: verilog-a oscillator and divide-by-32, every other block on transistors
* needs build/va/qvco_behav.osdi and build/va/div_behav.osdi loaded before the netlist is read

.subckt pll_analog vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo
+ bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset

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

* bias
xbias vdd vss en_bias nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias

* oscillator and divide-by-32
* the models ignore the bank code, vvar and nbias_vco
* Sharpness 23 gives div_clk the 98 ps edge (10 to 90%) of the div16_tspc output at tt. The pfd's delay
* depends on the edge time, and the default of 60 hid a static phase offset of about 30 ps.
nqvco vtune i_p i_n q_p q_n theta qvco_model
.model qvco_model qvco_behav f0=5e9 kvco=200e6 v0=0.6 amplitude=0.6 vcm=0.9
ndiv theta div_rst_b div_clk div_model
.model div_model div_behav f0=5e9 ratio=32 sharpness=23 vdd={vdd}

* reference path, pfd, pump, filter
xref vdd vss ref_in ref_clk ref_en refbuf
xpfd vdd vss ref_clk div_clk up up_b dn dn_b pfd
xcp vdd vss up up_b dn dn_b vtune iref_cp t0 t1 en_cp cp
xlpf vss vtune pre vmid lpf
xcomp vdd vss vtune nbias_comp comp_hi comp_lo vtcomp

* The pfd's reset loop has a dc solution at mid-rail that leaves dn set in the first cycle, so both set nodes
* start high.
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}

* estimated wire loads
xw_ref vss ref_in ref_clk wires_refbuf
xw_pfd vss up up_b dn dn_b wires_pfd
xw_cp vss iref_cp wires_cp
xw_lpf vss vtune vmid wires_lpf
xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias
xw_comp vss comp_hi comp_lo wires_vtcomp
.ends pll_analog
