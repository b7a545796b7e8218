refbuf delay, duty cycle and supply current at 156.25 MHz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.include ../build/netlists/refbuf.spice

.param tref=6.4n

* square input, 0 to vdd with 100 ps edges through 50 ohm
vdd_sq vdd_sq 0 {vdd}
vsq src_sq 0 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
rsq src_sq in_sq 50
xsq vdd_sq 0 in_sq clk_sq vdd_sq refbuf
cload_sq clk_sq 0 30f

* sine input, 0.4 V peak through 50 ohm
vdd_sin vdd_sin 0 {vdd}
vsin src_sin 0 sin(0 0.4 {1/tref} 1n)
rsin src_sin in_sin 50
xsin vdd_sin 0 in_sin clk_sin vdd_sin refbuf
cload_sin clk_sin 0 30f

* disabled copy
vdd_off vdd_off 0 {vdd}
voff src_off 0 pulse(0 {vdd} 1n 100p 100p {tref/2-100p} {tref})
roff src_off in_off 50
xoff vdd_off 0 in_off clk_off 0 refbuf
cload_off clk_off 0 30f

.options method=trap
.tran 2p 128n 0 4p

.control
set num_threads=1
run

let vh = 0.5 * v(vdd_sq)[0]
let tstart = 96n

* square input
meas tran t_sq_in when v(in_sq)=vh rise=1 td=tstart
meas tran t_sq_out when v(clk_sq)=vh rise=1 td=t_sq_in
meas tran t_sq_fall when v(clk_sq)=vh fall=1 td=t_sq_out
meas tran t_sq_next when v(clk_sq)=vh rise=1 td=t_sq_fall
meas tran idd_sq avg i(vdd_sq) from=96n to=121.6n
let delay_sq_ps = (t_sq_out - t_sq_in) * 1e12
let duty_sq_pct = 100 * (t_sq_fall - t_sq_out) / (t_sq_next - t_sq_out)
let idd_sq_ua = -idd_sq * 1e6

* sine input
meas tran t_sin_in when v(in_sin)=0 rise=1 td=tstart
meas tran t_sin_out when v(clk_sin)=vh rise=1 td=t_sin_in
meas tran t_sin_fall when v(clk_sin)=vh fall=1 td=t_sin_out
meas tran t_sin_next when v(clk_sin)=vh rise=1 td=t_sin_fall
meas tran idd_sin avg i(vdd_sin) from=96n to=121.6n
let delay_sin_ps = (t_sin_out - t_sin_in) * 1e12
let duty_sin_pct = 100 * (t_sin_fall - t_sin_out) / (t_sin_next - t_sin_out)
let idd_sin_ua = -idd_sin * 1e6

* disabled
meas tran vclk_off max v(clk_off) from=10n to=128n
meas tran idd_off avg i(vdd_off) from=96n to=121.6n
let idd_off_ua = -idd_off * 1e6

echo "delay_square_ps = $&delay_sq_ps"
echo "duty_square_pct = $&duty_sq_pct"
echo "idd_square_ua = $&idd_sq_ua"
echo "delay_sine_ps = $&delay_sin_ps"
echo "duty_sine_pct = $&duty_sin_pct"
echo "idd_sine_ua = $&idd_sin_ua"
echo "ref_clk_max_disabled_v = $&vclk_off"
echo "idd_disabled_ua = $&idd_off_ua"
.endc
.end
