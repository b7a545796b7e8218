i/q buffer driven from a tank-like source into one serializer input
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.param fclk=5e9 vpk=0.5 rsrc=100
.temp 27
.options method=trap noinit
.include ../build/netlists/iqbuf.spice
.include ../spice/serin_load.spice

* separate supplies so the buffer current is read alone
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* bias line as the bias block makes it
vnb vnb 0 {vdd}
inb vnb nbias 50u
xnb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* tank stand-in, dc at vdd
vsp src_p 0 dc {vdd} sin({vdd} {vpk} {fclk} 0 0 0)
vsn src_n 0 dc {vdd} sin({vdd} {vpk} {fclk} 0 0 180)
rsp src_p in_p {rsrc}
rsn src_n in_n {rsrc}

xbuf vddb vss in_p in_n out_p out_n nbias iqbuf
xload vddl vss out_p out_n serin_load

.control
set num_threads=1
tran 0.5p 3n 0 0.5p
meas tran out_max max v(out_p) from=1n to=3n
meas tran out_min min v(out_p) from=1n to=3n
let out_pk_se = (out_max - out_min)/2
echo "out_pk_se = $&out_pk_se"
let vdiff = v(out_p) - v(out_n)
meas tran diff_max max vdiff from=1n to=3n
echo "out_pk_diff = $&diff_max"
meas tran out_cm avg v(out_p) from=1n to=3n
let vin_diff = v(in_p) - v(in_n)
meas tran delay trig vin_diff val=0 td=1n rise=1 targ vdiff val=0 td=1n rise=1
meas tran idd avg i(vddb) from=1n to=3n
let ibuf = -idd
echo "idd_buf = $&ibuf"
meas tran in_max max v(in_p) from=1n to=3n
meas tran in_min min v(in_p) from=1n to=3n

* input admittance at the fundamental, from integrals over ten cycles
let w = 2*pi*5e9
let iin = (v(src_p) - v(in_p))/100
let ic = iin*cos(w*time)
let is = iin*sin(w*time)
let vc = v(in_p)*cos(w*time)
let vs = v(in_p)*sin(w*time)
meas tran aic integ ic from=1n to=3n
meas tran ais integ is from=1n to=3n
meas tran avc integ vc from=1n to=3n
meas tran avs integ vs from=1n to=3n
let cin = (aic*avs - ais*avc)/(avc*avc + avs*avs)/w
let gin = (aic*avc + ais*avs)/(avc*avc + avs*avs)
echo "cin_f = $&cin"
echo "gin_s = $&gin"
.endc
.end
