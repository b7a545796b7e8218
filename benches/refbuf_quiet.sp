refbuf with the reference stopped, input-stage noise as a seeded random source

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.include ../build/netlists/refbuf.spice

* sigma and step are replaced from the .noise result before the transient
.param sigma=1m tstep_noise=1n

vdd vdd 0 {vdd}
vref src 0 dc 0 ac 1
vnoise src noisy dc 0 trrandom(2 {tstep_noise} 0 {sigma} 0)
rsrc noisy ref_in 50
xbuf vdd 0 ref_in ref_clk vdd refbuf
cload ref_clk 0 30f

.options method=trap

.control
set num_threads=1

* input-stage noise at the first inverter output
op
let idd_rest = -i(vdd) * 1e6
set idd_rest = "$&idd_rest"
noise v(xbuf.x1) vref dec 20 1k 20g
setplot noise2
set vout_rms = "$&onoise_total"
setplot noise1
let f_mid = frequency[100]
let psd_mid = onoise_spectrum[100]^2
set f_mid = "$&f_mid"
set psd_mid = "$&psd_mid"
ac lin 1 $f_mid $f_mid
let gain_mid = mag(v(xbuf.x1))
set gain_mid = "$&gain_mid"

* white source of equal power, bandwidth 1/(2 step)
let bandwidth = $vout_rms^2 / $psd_mid
let sigma_in = $vout_rms / $gain_mid
let step_in = 1 / (2 * bandwidth)
let vout_mv = $vout_rms * 1e3
let bw_mhz = bandwidth / 1e6
let sigma_uv = sigma_in * 1e6
echo "idd_rest_ua = $idd_rest"
echo "noise_out_rms_mv = $&vout_mv"
echo "gain_mid = $gain_mid"
echo "f_mid_hz = $f_mid"
echo "noise_bandwidth_mhz = $&bw_mhz"
echo "noise_in_rms_uv = $&sigma_uv"

alterparam sigma = $&sigma_in
alterparam tstep_noise = $&step_in
reset

* rndseed alone left the trrandom sequence changing from run to run, so seed here
setseed 11
tran $&step_in 10.1u 0 $&step_in

* the first 100 ns let the trigger leave its op point
let vh = 0.5 * v(vdd)
let clk = v(ref_clk) - vh
let n = length(clk)
let high = clk gt 0
let late = time gt 100n
let edges = (n - 1) * mean(abs(high[1,n-1] - high[0,n-2]) * late[1,n-1])
meas tran x1_min min v(xbuf.x1) from=100n to=10.1u
meas tran x1_max max v(xbuf.x1) from=100n to=10.1u
let x1_pp_mv = (x1_max - x1_min) * 1e3
echo "x1_pp_mv = $&x1_pp_mv"
let level = v(ref_clk)[n-1]
echo "ref_clk_level_v = $&level"
echo "edges = $&edges"
.endc
.end
