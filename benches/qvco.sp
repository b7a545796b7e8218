qvco range: every bank code at vtune 0.30, 0.50 and 0.70 vdd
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
let fractions = vector(3)
let fractions[0] = 0.3
let fractions[1] = 0.5
let fractions[2] = 0.7
let freq = vector(48)
let codes = vector(48)
let tunes = vector(48)
let failures = 0
let code = 0
while code < 16
  let point = 0
  while point < 3
    let vt = fractions[point] * 1.2

    * reset before every point, because a run that follows another one in
    * this process otherwise reads up to 40 MHz low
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

    * mean period of 30 cycles once the amplitude has settled
    meas tran t_first when i_diff=0 rise=1 td=9.5n
    meas tran t_last when i_diff=0 rise=31 td=9.5n
    let index = 3 * code + point
    if t_last > t_first
      let const.freq[index] = 30 / (t_last - t_first) / 1e9
    else
      let const.failures = const.failures + 1
      let const.freq[index] = 0
    end

    * order check, a positive phase means i leads q
    let q_diff = v(q_p) - v(q_n)
    let t_q = 0
    meas tran t_q when q_diff=0 rise=1 td=$&t_last
    let phase = 360 * (t_q - t_last) * const.freq[index] * 1e9
    if phase > 180
      let phase = phase - 360
    end
    let const.codes[index] = code
    let const.tunes[index] = fractions[point]
    let f_now = const.freq[index]
    echo point code=$&code vtune=$&vt f_ghz=$&f_now phase_iq_deg=$&phase
    setplot const
    destroy all
    let point = point + 1
  end
  let code = code + 1
end

* figures
let fmin = freq[47]
let fmax = freq[2]
let step_max = 0
let overlap_min = 100
let code = 0
while code < 15
  let low_index = 3 * code
  let next_index = 3 * (code + 1)
  let fmin = min(fmin, freq[next_index])
  let fmax = max(fmax, freq[low_index + 2])
  let step = freq[low_index + 1] - freq[next_index + 1]
  let step_max = max(step_max, step)
  let range_this = freq[low_index + 2] - freq[low_index]
  let range_next = freq[next_index + 2] - freq[next_index]
  let shared = freq[next_index + 2] - freq[low_index]
  let overlap = 100 * shared / max(range_this, range_next)
  let overlap_min = min(overlap_min, overlap)
  let code = code + 1
end
let fmin = min(fmin, freq[0])
let step_max_mhz = 1000 * step_max
if failures > 0
  echo measurement failures = $&failures
  let fmin = 0
  let fmax = 0
  let overlap_min = 0
  let step_max_mhz = 1e6
end
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_min_pct = $&overlap_min
echo step_max_mhz = $&step_max_mhz

* tuning table for the plot
setplot new
let point = vector(48)
let bank_code = const.codes
let vtune_frac = const.tunes
let f_ghz = const.freq
setscale point
set wr_singlescale
set wr_vecnames
wrdata tuning.txt bank_code vtune_frac f_ghz
.endc
.end
