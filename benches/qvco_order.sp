qvco order: start the q tank from a kick that favours q leading i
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

* the i tank is kicked by its coil current and the q tank by a 25 ps charge pulse
* that puts q a quarter cycle ahead of i, the opposite of the designed order
.ic v(i_p)=1.3 v(i_n)=1.1
ikick q_p q_n pulse(0 25m 0 5p 5p 20p 1)

.control
set num_threads=1
set rndseed=1
alter vb0 dc = 1.2
alter vb1 dc = 1.2
alter vb2 dc = 1.2
tran 1p 40n
let i_diff = v(i_p) - v(i_n)
let q_diff = v(q_p) - v(q_n)

* phase over the first two cycles after the kick, then over ten cycles later on
foreach start 3e-11 1e-9 1e-8 3.6e-8
  let cycles = 10
  if $start < 5e-10
    let cycles = 2
  end
  let t_first = 0
  let t_last = 0
  let tq_first = 0
  let tq_last = 0
  meas tran t_first when i_diff=0 rise=1 td=$start
  meas tran t_last when i_diff=0 rise=$&cycles td=$start
  meas tran tq_first when q_diff=0 rise=1 td=$&t_first
  meas tran tq_last when q_diff=0 rise=1 td=$&t_last
  if (t_last > t_first) & (tq_first > t_first) & (tq_last > t_last)
    let period = (t_last - t_first) / (cycles - 1)
    let phase = 180 * ((tq_first - t_first) + (tq_last - t_last)) / period
    if phase > 180
      let phase = phase - 360
    end
  else
    let phase = 999
  end
  echo phase_iq_deg_after_$start = $&phase
end
.endc
.end
