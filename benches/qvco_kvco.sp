qvco kvco: finite differences of 20 mV at vtune 0.30, 0.50 and 0.70 vdd, at the code nearest 5.000 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.options method=trap
.include ../build/netlists/qvco_core.spice
.include ../spice/coil_pair.spice

* divider and buffer inputs on one tank node, estimated until div2_cml and iqbuf are drawn
.subckt tank_load_est node
cdivider node 0 20f
cbuffer node 0 20f
.ends

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd nbias 50u
xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vtune vtune 0 {0.5*vdd}
vvar vvar 0 {0.9*vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0

* core, coils and loads
xcore vdd 0 i_p i_n q_p q_n vdd vtune b0 b1 b2 b3 nbias vvar qvco_core
xcoils i_p i_n q_p q_n vdd coil_pair
xload_ip i_p tank_load_est
xload_in i_n tank_load_est
xload_qp q_p tank_load_est
xload_qn q_n tank_load_est

* kick the i tank so that start-up takes a few cycles, not hundreds
.ic v(i_p)=1.3 v(i_n)=1.1

.control
set num_threads=1
set rndseed=1
let target = 5.0
let code = 8
let best_code = -1
let best_error = 1
let last_sign = 0
let tries = 0
let f_now = 0
let searching = 1

* every run starts from reset, since a run that follows another one reads low

* walk the bank from the middle code until the error at mid window changes sign
while searching & (tries < 8)
  reset
  alter vb0 dc = 1.2 * (code % 2)
  alter vb1 dc = 1.2 * (floor(code / 2) % 2)
  alter vb2 dc = 1.2 * (floor(code / 4) % 2)
  alter vb3 dc = 1.2 * (floor(code / 8) % 2)
  alter vtune dc = 0.6
  tran 2p 17n
  let i_diff = v(i_p) - v(i_n)
  let t_first = 0
  let t_last = 0
  meas tran t_first when i_diff=0 rise=1 td=9.5n
  meas tran t_last when i_diff=0 rise=31 td=9.5n
  if t_last > t_first
    let const.f_now = 30 / (t_last - t_first) / 1e9
  else
    let const.f_now = 0
  end
  setplot const
  destroy all
  echo search code=$&code f_ghz=$&f_now
  let error = f_now - target
  if abs(error) < best_error
    let best_error = abs(error)
    let best_code = code
  end
  let sign = 1
  if error < 0
    let sign = -1
  end
  if (last_sign <> 0) & (sign <> last_sign)
    let searching = 0
  end
  let last_sign = sign
  let code = code + sign
  if (code < 0) | (code > 15)
    let searching = 0
  end
  let tries = tries + 1
end

* kvco at the chosen code
let code = best_code
let kvco = vector(3)
let centers = vector(3)
let centers[0] = 0.3
let centers[1] = 0.5
let centers[2] = 0.7
let point = 0
let failures = 0
while point < 3
  let f_pair = vector(2)
  let side = 0
  while side < 2
    let vt = centers[point] * 1.2 + 0.02 * (2 * side - 1)
    reset
    alter vb0 dc = 1.2 * (code % 2)
    alter vb1 dc = 1.2 * (floor(code / 2) % 2)
    alter vb2 dc = 1.2 * (floor(code / 4) % 2)
    alter vb3 dc = 1.2 * (floor(code / 8) % 2)
    alter vtune dc = vt
    tran 2p 17n
    let i_diff = v(i_p) - v(i_n)
    let t_first = 0
    let t_last = 0
    meas tran t_first when i_diff=0 rise=1 td=9.5n
    meas tran t_last when i_diff=0 rise=31 td=9.5n
    if t_last > t_first
      let const.f_pair[side] = 30 / (t_last - t_first)
    else
      let const.failures = const.failures + 1
    end
    setplot const
    destroy all
    let side = side + 1
  end
  let kvco[point] = (f_pair[1] - f_pair[0]) / 0.04 / 1e6
  let point = point + 1
end
if failures > 0
  echo measurement failures = $&failures
  let kvco = 0 * kvco
end
echo lock_code = $&best_code
let best_error_mhz = 1000 * best_error
echo f_mid_error_mhz = $&best_error_mhz
let k_low = kvco[0]
let k_mid = kvco[1]
let k_high = kvco[2]
echo kvco_mhz_per_v_030 = $&k_low
echo kvco_mhz_per_v_050 = $&k_mid
echo kvco_mhz_per_v_070 = $&k_high
.endc
.end
