* settling top of the pll: verilog-a oscillator and divide-by-32, every other block on transistors
* needs build/va/qvco_behav.osdi and build/va/div_behav.osdi loaded before the netlist is read

.include pll_frame.spice

.subckt pll_analog vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo
+ bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset
+ f_vco=5e9 kvco=200e6 v_center=0.6 c_vtune=0 div_delay=0 div_sharpness=23 out_swing=0.6

* logic drivers and loop wire loads
xframe vdd vss bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset
+ b0 b1 b2 b3 t0 t1 en_bias div_rst_b en_cp pre ref_in ref_clk up up_b dn dn_b vtune vmid comp_hi comp_lo pll_frame

* bias
xbias vdd vss en_bias nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias

* oscillator and divide-by-32
* The models ignore the bank code, vvar and nbias_vco. The settling testbench fits every parameter at its
* corner, and the defaults only let the top be read alone. The pfd's delay depends on the edge time of
* div_clk, so div_sharpness must match the div16_tspc output edge to avoid a false static phase offset.
* The outputs take no part in the loop. With out_swing=0 the serializer loads stay still, and the time step
* follows the loop's own edges and not 5 GHz.
nqvco vtune i_p i_n q_p q_n theta qvco_model
.model qvco_model qvco_behav f0={f_vco} kvco={kvco} v0={v_center} cvtune={c_vtune} amplitude={out_swing} vcm=0.9
ndiv theta div_rst_b div_clk div_model
.model div_model div_behav f0={f_vco} ratio=32 sharpness={div_sharpness} delay={div_delay} vdd={vdd}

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
xw_cp vss iref_cp wires_cp
xw_bias vss nbias_vco nbias_cml nbias_comp vvar wires_bias
.ends pll_analog
