qvco quadrature: codes 0, 7 and 15 at vtune 0.50 vdd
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

* only the i tank is kicked, so the q tank takes whichever order the core prefers
.ic v(i_p)=1.3 v(i_n)=1.1

.control
set num_threads=1
set rndseed=1
foreach code 0 7 15
  reset
  alter vb0 dc = 1.2 * ($code % 2)
  alter vb1 dc = 1.2 * (floor($code / 2) % 2)
  alter vb2 dc = 1.2 * (floor($code / 4) % 2)
  alter vb3 dc = 1.2 * (floor($code / 8) % 2)
  tran 1p 25n
  let i_diff = v(i_p) - v(i_n)
  let q_diff = v(q_p) - v(q_n)
  let t_first = 0
  let t_last = 0
  let tq_first = 0
  let tq_last = 0

  * period over 20 cycles, then the q crossing that follows each of two i crossings
  meas tran t_first when i_diff=0 rise=1 td=20n
  meas tran t_last when i_diff=0 rise=21 td=20n
  meas tran tq_first when q_diff=0 rise=1 td=$&t_first
  meas tran tq_last when q_diff=0 rise=1 td=$&t_last
  meas tran amp_i max i_diff from=20n to=25n
  meas tran amp_q max q_diff from=20n to=25n
  meas tran i_supply avg i(vdd) from=20n to=25n
  if (t_last > t_first) & (tq_first > t_first) & (tq_last > t_last)
    let period = (t_last - t_first) / 20
    let phase = 180 * ((tq_first - t_first) + (tq_last - t_last)) / period
    if phase > 180
      let phase = phase - 360
    end

    * a positive phase means i leads q
    let phase_iq = phase
    let f_ghz = 1e-9 / period
  else
    let phase_iq = 999
    let f_ghz = 0
  end
  let i_core_ma = -1000 * i_supply - 0.05
  echo code = $code
  echo f_ghz = $&f_ghz
  echo amp_i_diff_v = $&amp_i
  echo amp_q_diff_v = $&amp_q
  echo phase_iq_deg = $&phase_iq
  echo i_core_ma = $&i_core_ma
  destroy all
end
.endc
.end
