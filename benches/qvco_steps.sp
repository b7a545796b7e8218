qvco steps: one code at 50 and at 200 time steps a cycle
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

* code 8 near 5 GHz, so 4 ps is 50 steps a cycle and 1 ps is 200
let f_step = vector(2)
let failures = 0
let run = 0
foreach step 4p 1p
  reset
  alter vb3 dc = 1.2
  tran $step 17n 0 $step
  let i_diff = v(i_p) - v(i_n)
  let t_first = 0
  let t_last = 0
  meas tran t_first when i_diff=0 rise=1 td=9.5n
  meas tran t_last when i_diff=0 rise=31 td=9.5n
  if t_last > t_first
    let const.f_step[const.run] = 30 / (t_last - t_first) / 1e9
  else
    let const.failures = const.failures + 1
  end
  setplot const
  destroy all
  let run = run + 1
end
let f_50 = f_step[0]
let f_200 = f_step[1]
let difference_mhz = 1000 * (f_50 - f_200)
if failures > 0
  echo measurement failures = $&failures
  let difference_mhz = 1e6
end
echo f_ghz_50_steps = $&f_50
echo f_ghz_200_steps = $&f_200
echo difference_mhz = $&difference_mhz
.endc
.end
