* estimated wire loads on the leaf cells' ports, one section a leaf
* values are per net to vss, from the floorplan estimate of each run length at about 0.1 fF/um

.subckt wires_qvco_core vss tank_ip tank_in tank_qp tank_qn vtune
* tank to divider and buffer, about 80 um each way
c_ip tank_ip vss 8f
c_in tank_in vss 8f
c_qp tank_qp vss 8f
c_qn tank_qn vss 8f
c_vtune vtune vss 15f
.ends wires_qvco_core

.subckt wires_div2_cml vss out_ip out_in out_qp out_qn
* i side runs to the divide-by-16, q side is its mirrored dummy
c_ip out_ip vss 5f
c_in out_in vss 5f
c_qp out_qp vss 5f
c_qn out_qn vss 5f
.ends wires_div2_cml

.subckt wires_div16_tspc vss div_clk
* across the core to the pfd
c_div div_clk vss 20f
.ends wires_div16_tspc

.subckt wires_refbuf vss ref_in ref_clk
c_in ref_in vss 10f
* to the pfd and the control logic
c_clk ref_clk vss 30f
.ends wires_refbuf

.subckt wires_pfd vss up up_b dn dn_b
c_up up vss 3f
c_upb up_b vss 3f
c_dn dn vss 3f
c_dnb dn_b vss 3f
.ends wires_pfd

.subckt wires_cp vss iref
* reference current from the bias block
c_iref iref vss 20f
.ends wires_cp

.subckt wires_lpf vss vtune vmid
* pump to filter to comparators and varactors
c_vtune vtune vss 20f
c_vmid vmid vss 20f
.ends wires_lpf

.subckt wires_bias vss nbias_vco nbias_cml nbias_comp vvar
c_vco nbias_vco vss 20f
* shared by both dividers and both buffers
c_cml nbias_cml vss 40f
c_comp nbias_comp vss 20f
c_vvar vvar vss 20f
.ends wires_bias

.subckt wires_vtcomp vss comp_hi comp_lo
c_hi comp_hi vss 15f
c_lo comp_lo vss 15f
.ends wires_vtcomp

.subckt wires_iqbuf vss out_ip out_in out_qp out_qn
* buffer to serializer edge, about 150 um
c_ip out_ip vss 15f
c_in out_in vss 15f
c_qp out_qp vss 15f
c_qn out_qn vss 15f
.ends wires_iqbuf
