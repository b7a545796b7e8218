bias block, operating point and start-up from a supply ramp
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.options method=trap noinit
.include ../build/netlists/bias.spice

* supply ramps for the transient, dc value for the operating point
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
xbias vdd vss vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias

* the pump's diode at iref, 20 uA
viref pd iref_cp 0
xmpd pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* replica mirrors copy each line's current at vds = vgs
xpv dv nbias_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
ev dv 0 nbias_vco 0 1
xpc dc nbias_cml vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
ec dc 0 nbias_cml 0 1
xpm dm nbias_comp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
em dm 0 nbias_comp 0 1

* the convention's diode at exactly 50 uA, for comparison
vconv vconv 0 {vdd}
iconv vconv nconv 50u
xconv nconv nconv vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* the core's vlow ladder, three 200k segments from vvar to vss
xladder1 vvar ladder1 vss rppd w=0.5e-6 l=387e-6 m=1 b=0
xladder2 ladder1 ladder2 vss rppd w=0.5e-6 l=387e-6 m=1 b=0
xladder3 ladder2 vss vss rppd w=0.5e-6 l=387e-6 m=1 b=0

* estimated gate loads on the lines
cvco nbias_vco 0 1p
ccml nbias_cml 0 0.2p
ccomp nbias_comp 0 0.1p
cmid vmid 0 0.2p
cvar vvar 0 0.5p

.control
set num_threads=1
op
echo "op_nbias_ref = $&v(nconv)"
echo "op_nbias_vco = $&v(nbias_vco)"
echo "op_nbias_cml = $&v(nbias_cml)"
echo "op_nbias_comp = $&v(nbias_comp)"
let i_vco = -i(ev)
let i_cml = -i(ec)
let i_comp = -i(em)
echo "op_i_nbias_vco = $&i_vco"
echo "op_i_nbias_cml = $&i_cml"
echo "op_i_nbias_comp = $&i_comp"
let iref = i(viref)
echo "op_iref_cp = $&iref"
echo "op_iref_pin_v = $&v(iref_cp)"
echo "op_vmid = $&v(vmid)"
echo "op_vvar = $&v(vvar)"
let ivdd = -i(vdd)
let pw = ivdd*v(vdd)
echo "op_idd = $&ivdd"
echo "op_power_w = $&pw"
tran 1n 1.5u
let ivco_t = -i(ev)
let icml_t = -i(ec)
let icomp_t = -i(em)
meas tran end_i_nbias_vco find ivco_t at=1.5u
meas tran end_i_nbias_cml find icml_t at=1.5u
meas tran end_i_nbias_comp find icomp_t at=1.5u
meas tran end_iref_cp find i(viref) at=1.5u
meas tran end_vmid find v(vmid) at=1.5u
meas tran end_vvar find v(vvar) at=1.5u
meas tran t_start when ivco_t=100u rise=1
.endc
.end
