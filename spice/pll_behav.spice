* behavioural top of the pll: verilog-a oscillator and dividers, the drawn loop filter and reference buffer,
* kit flip-flops for the pfd and a behavioural pump; same interface as pll_analog
* needs build/va/qvco_behav.osdi and build/va/div_behav.osdi loaded before the netlist is read

.include pll_frame.spice

.subckt pll_analog vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo
+ bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset

* logic drivers and loop wire loads
xframe vdd vss bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset
+ b0 b1 b2 b3 t0 t1 en_bias div_rst_b en_cp pre ref_in ref_clk up up_b dn dn_b vtune vmid comp_hi comp_lo pll_frame

* oscillator and dividers
* the stand-ins ignore the bank and trim codes
nqvco vtune i_p i_n q_p q_n theta qvco_model
.model qvco_model qvco_behav f0=5e9 kvco=200e6 v0=0.6 amplitude=0.6 vcm=0.9
ndiv theta div_rst_b div_clk div_model
.model div_model div_behav f0=5e9 ratio=32 sharpness=60 vdd={vdd}

* reference buffer
xref vdd vss ref_in ref_clk ref_en refbuf

* pfd from kit flip-flops, reset through a nand and a buffer
xff_up up up_b ref_clk vdd rst_b vdd vss sg13g2_dfrbp_1
xff_dn dn dn_b div_clk vdd rst_b vdd vss sg13g2_dfrbp_1
xrst_nand both_b up dn vdd vss sg13g2_nand2_1
xrst_delay rst_b both_b vdd vss sg13g2_buf_1

* behavioural pump, 200 uA, with a soft limit 0.1 V inside each rail
bcp vss vtune i = 200u * 0.5 * (1 + tanh(20 * (v(en_cp, vss) / v(vdd, vss) - 0.5)))
+ * (0.5 * (1 + tanh(20 * (v(up, vss) / v(vdd, vss) - 0.5))) * 0.5 * (1 + tanh((v(vdd, vtune) - 0.1) / 0.02))
+ - 0.5 * (1 + tanh(20 * (v(dn, vss) / v(vdd, vss) - 0.5))) * 0.5 * (1 + tanh((v(vtune, vss) - 0.1) / 0.02)))

* loop filter and mid-supply preset level
xlpf vss vtune pre vmid lpf
xr_mid_top vdd vmid vss rppd w=1e-6 l=20e-6 m=1 b=0
xr_mid_bottom vmid vss vss rppd w=1e-6 l=20e-6 m=1 b=0

* window comparators
bcomp_hi comp_hi vss v = v(vdd, vss) * 0.5 * (1 + tanh(100 * (v(vtune, vss) - 0.7 * v(vdd, vss))))
bcomp_lo comp_lo vss v = v(vdd, vss) * 0.5 * (1 + tanh(100 * (0.3 * v(vdd, vss) - v(vtune, vss))))
.ends pll_analog
