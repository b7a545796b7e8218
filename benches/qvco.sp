qvco range: every bank code at vtune 0.30, 0.50 and 0.70 vdd, loaded by both dividers and both buffers
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.param bit0=0 bit1=0 bit2=0 bit3=0 fraction=0.5
.temp 27
.options method=trap
.include ../build/netlists/qvco_core.spice
.include ../build/netlists/div2_cml.spice
.include ../build/netlists/div16_tspc.spice
.include ../build/netlists/iqbuf.spice
.include ../spice/coil_pair.spice
.include ../spice/serin_load.spice
.include ../spice/wires.spice
.include ../spice/div16_input_load.spice


* supplies and bias
vdd vdd 0 {vdd}
ibias_vco vdd nbias_vco 50u
xdiode_vco nbias_vco nbias_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
ibias_cml vdd nbias_cml 50u
xdiode_cml nbias_cml nbias_cml 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vtune vtune 0 {fraction*vdd}
vvar vvar 0 {0.9*vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 {bit2*vdd}
vb3 b3 0 {bit3*vdd}

* the divide-by-16 is held in reset through the operating point, which has no
* solution at the fast corner with rst_b high, and released before the first
* divided edge
vrst rst_b 0 pwl(0 0 0.5n 0 0.55n {vdd})

* core and coils, center taps on vdd
xcore vdd 0 i_p i_n q_p q_n vdd vtune b0 b1 b2 b3 nbias_vco vvar qvco_core
xcoils i_p i_n q_p q_n vdd coil_pair

* dividers, the q side loaded as the i side
xdiv2_i vdd 0 i_p i_n d2_ip d2_in nbias_cml div2_cml
xdiv2_q vdd 0 q_p q_n d2_qp d2_qn nbias_cml div2_cml
xdiv16 vdd 0 d2_ip rst_b div_clk div16_tspc
xdiv16_load vdd 0 d2_qp div16_input_load

* buffers into the serializer inputs
xbuf_i vdd 0 i_p i_n out_ip out_in nbias_cml iqbuf
xbuf_q vdd 0 q_p q_n out_qp out_qn nbias_cml iqbuf
xserin_i vdd 0 out_ip out_in serin_load
xserin_q vdd 0 out_qp out_qn serin_load

* wire loads
xw_qvco 0 i_p i_n q_p q_n vtune wires_qvco_core
xw_div2 0 d2_ip d2_in d2_qp d2_qn wires_div2_cml
xw_div16 0 div_clk wires_div16_tspc
xw_buf 0 out_ip out_in out_qp out_qn wires_iqbuf
xw_bias 0 nbias_vco nbias_cml 0 vvar wires_bias

* kick the i tank so that start-up takes a few cycles, not hundreds
* the divider latches start from an exact balance in simulation, so one side is nudged
.ic v(i_p)={vdd+0.1} v(i_n)={vdd-0.1}
.ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd-0.4}
.ic v(xdiv2_q.qm_p)={vdd} v(xdiv2_q.qm_n)={vdd-0.4}

.control
set num_threads=1
set rndseed=1
let fractions = vector(4)
let fractions[0] = 0.3
let fractions[1] = 0.5
let fractions[2] = 0.7
let fractions[3] = 0.8
let freq = vector(48)
let codes = vector(48)
let tunes = vector(48)
let amp_min = 10
let steps_min = 1000
let f_top = 0
let failures = 0
save i_p i_n q_p q_n vdd
let code = 0
while code < 16
  let point = 0
  let points = 3
  if code = 0
    let points = 4
  end
  while point < points
    let fraction_now = fractions[point]
    let bit0_now = code % 2
    let bit1_now = floor(code / 2) % 2
    let bit2_now = floor(code / 4) % 2
    let bit3_now = floor(code / 8) % 2

    * reset before every point, because a run that follows another one in
    * this process otherwise reads up to 40 MHz low
    alterparam fraction = $&fraction_now
    alterparam bit0 = $&bit0_now
    alterparam bit1 = $&bit1_now
    alterparam bit2 = $&bit2_now
    alterparam bit3 = $&bit3_now
    reset

    * at least 100 steps a cycle, taken 1% above the previous code,
    * because a higher code always runs slower
    let time_step = 1.8e-12
    if code > 0
      let f_previous = freq[3 * (code - 1) + point]
      if f_previous > 0
        let time_step = 1e-9 / (101 * f_previous)
      end
    end
    tran $&time_step 11n 0 $&time_step
    let i_diff = v(i_p) - v(i_n)
    let t_first = 0
    let t_last = 0
    let f_now = 0

    * mean period of 20 cycles once the amplitude has settled
    * the frequency still rises by about 2.6 MHz after this window (code 0 at
    * 0.50 vdd, tt, run to 30 ns), so every point reads about that much low
    meas tran t_first when i_diff=0 rise=1 td=6n
    meas tran t_last when i_diff=0 rise=21 td=6n
    if t_last > t_first
      let f_now = 20 / (t_last - t_first) / 1e9
    else
      let const.failures = const.failures + 1
    end

    * single-ended peak of each tank over the same cycles
    let amp_now = 0
    let steps_now = 0
    let phase = 0
    if f_now > 0
      meas tran ip_max max v(i_p) from=$&t_first to=$&t_last
      meas tran ip_min min v(i_p) from=$&t_first to=$&t_last
      meas tran qp_max max v(q_p) from=$&t_first to=$&t_last
      meas tran qp_min min v(q_p) from=$&t_first to=$&t_last
      let amp_now = min(ip_max - ip_min, qp_max - qp_min) / 2
      let steps_now = 1 / (time_step * f_now * 1e9)

      * order check, a positive phase means i leads q
      let q_diff = v(q_p) - v(q_n)
      let t_q = 0
      meas tran t_q when q_diff=0 rise=1 td=$&t_last
      let phase = 360 * (t_q - t_last) * f_now * 1e9
      if phase > 180
        let phase = phase - 360
      end
    end
    let const.amp_min = min(const.amp_min, amp_now)
    if f_now > 0
      let const.steps_min = min(const.steps_min, steps_now)
    end
    let vt = fraction_now * v(vdd)[0]
    echo point code=$&code vtune=$&vt f_ghz=$&f_now amp_se_v=$&amp_now phase_iq_deg=$&phase
    if point < 3
      let index = 3 * code + point
      let const.freq[index] = f_now
      let const.codes[index] = code
      let const.tunes[index] = fraction_now
    else
      let const.f_top = f_now
    end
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
  let f_top = 0
end
echo fmin_ghz = $&fmin
echo fmax_ghz = $&fmax
echo overlap_min_pct = $&overlap_min
echo step_max_mhz = $&step_max_mhz
echo fmax_code0_vtune_0p8_ghz = $&f_top
echo amp_se_min_v = $&amp_min
echo steps_per_cycle_min = $&steps_min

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
