window comparators, trip points on a slow vtune sweep
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.options method=trap noinit
.include ../build/netlists/vtcomp.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias line as the bias block makes it
vnb vnb 0 {vdd}
inb vnb nbias 50u
xnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* vtune from 0.2 to 0.8 vdd and back, about 7 mV/us
vtune vtune 0 pwl(0 {0.2*vdd} 10u {0.2*vdd} 110u {0.8*vdd} 210u {0.2*vdd})

xcomp vdd vss vtune nbias comp_hi comp_lo vtcomp

* estimated logic input and wire on each output
chi comp_hi 0 10f
clo comp_lo 0 10f

.control
set num_threads=1
tran 20n 210u
let half = v(vdd)/2
meas tran t_hi_rise when v(comp_hi)=half rise=1
meas tran t_hi_fall when v(comp_hi)=half fall=1
meas tran t_lo_fall when v(comp_lo)=half fall=1
meas tran t_lo_rise when v(comp_lo)=half rise=1
meas tran hi_rise find v(vtune) when v(comp_hi)=half rise=1
meas tran hi_fall find v(vtune) when v(comp_hi)=half fall=1
meas tran lo_fall find v(vtune) when v(comp_lo)=half fall=1
meas tran lo_rise find v(vtune) when v(comp_lo)=half rise=1
let hi_hyst_mv = 1000*(hi_rise - hi_fall)
let lo_hyst_mv = 1000*(lo_fall - lo_rise)
let hi_center = (hi_rise + hi_fall)/(2*v(vdd)[0])
let lo_center = (lo_rise + lo_fall)/(2*v(vdd)[0])
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "hi_center_vdd = $&hi_center"
echo "lo_center_vdd = $&lo_center"
meas tran idd avg i(vdd) from=20u to=200u
let pw = -idd*v(vdd)[0]
echo "power_w = $&pw"
.endc
.end
