qvco range: every bank code at vtune 0.30, 0.50 and 0.70 vdd with the real tank loads, then kvco and supply pushing at the code that holds 5.000 GHz
.param bit0=0 bit1=0 bit2=0 bit3=0 fraction=0.5 supply_shift=0
.options method=trap

* the corner's models, vdd, coil_q and temperature come from a header and are not set here,
* because a .temp in the deck would override the one that signoff supplies
* by hand, with the header that bohquadsampler.spice writes for a corner:
* ROOT=$PWD ngspice -b benches/qvco.sp build/runs/qvco/header.spice

* cells for a hand run (signoff supplies its own) and the project's levels above them
.include $ROOT/build/netlists/qvco_core.spice
.include $ROOT/build/netlists/div2_cml.spice
.include $ROOT/build/netlists/div16_tspc.spice
.include $ROOT/build/netlists/iqbuf.spice
.include $ROOT/build/netlists/bias.spice
.include $ROOT/spice/coil_pair.spice
.include $ROOT/spice/serin_load.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/div16_input_load.spice

* supply, bias block and the pump's reference diode
vdd vdd 0 {vdd + supply_shift}
xbias vdd 0 vdd nbias_vco nbias_cml iref_cp nbias_comp vmid vvar bias
xpump_diode iref_cp iref_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* vtune stays at a fixed voltage when the supply is shifted
vtune vtune 0 {fraction * vdd}
vb0 b0 0 {bit0 * (vdd + supply_shift)}
vb1 b1 0 {bit1 * (vdd + supply_shift)}
vb2 b2 0 {bit2 * (vdd + supply_shift)}
vb3 b3 0 {bit3 * (vdd + supply_shift)}

* the divide-by-16 is held in reset through the operating point, which has no
* solution at the fast corner with rst_b high, and released before the first
* divided edge
vrst rst_b 0 pwl(0 0 0.5n 0 0.55n {vdd})

* core and coils, the center taps fed through a 0 V source that reads the core current
vcore vdd ctap 0
xcore vdd 0 i_p i_n q_p q_n ctap vtune b0 b1 b2 b3 nbias_vco vvar qvco_core
xcoils i_p i_n q_p q_n ctap coil_pair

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
xw_bias 0 nbias_vco nbias_cml nbias_comp vvar wires_bias

* start near the settled swing
* a tank .ic drives a dc current of 0.1 V over the coil's 3.7 ohm, about the 27 mA peak
* of the settled oscillation, so the i tank starts with its full energy and the q tank
* follows within a few cycles. The varactor gates get the same offset, so their coupling
* capacitors start at their settled charge and skip a 3 ns relaxation.
.ic v(i_p)={vdd + 0.05} v(i_n)={vdd - 0.05}
.ic v(xcore.ga_ip)={vdd + 0.043} v(xcore.ga_in)={vdd - 0.043}
.ic v(xcore.gb_ip)={0.65 * vdd + 0.045} v(xcore.gb_in)={0.65 * vdd - 0.045}

* the divider latches start from an exact balance in simulation, so one side is nudged
.ic v(xdiv2_i.qm_p)={vdd} v(xdiv2_i.qm_n)={vdd - 0.4}
.ic v(xdiv2_q.qm_p)={vdd} v(xdiv2_q.qm_n)={vdd - 0.4}

.control
set num_threads=1
set rndseed=1

* Each point's step gives 100 steps a cycle at the frequency that the code before it read at the same
* vtune, which is higher, and is 1.8 ps (100 steps at 5.55 GHz) where no such code has run yet. The run
* stops 4.1 cycles of that frequency after the settling time, which covers a point 2 % below it. Code 0
* stops as if at 4.5 GHz, and the holding code's extra points by its own frequency at 0.30 vdd.
let steps_least = 100
let f_ceiling = 5.55e9
let f_floor = 4.5e9
let stop_cycles = 4.1

* The frequency is within 2 MHz of its 10 ns value after 1.2 ns but still moves by a few tenths of a MHz
* over the next nanosecond, so the two periods from the second to the fourth rising crossing are timed.
* They are centred where four periods from the first crossing were, and read within 0.12 MHz of them at
* codes 0 and 15 (development run at tt, extracted core).
let settle = 1.2e-9
let window_first = 2
let window_last = 4
let vdd_nominal = 0

* range points: 16 codes at 0.30, 0.50, 0.70 vdd, then code 0 at 0.80 vdd
let fractions = vector(4)
let fractions[0] = 0.3
let fractions[1] = 0.5
let fractions[2] = 0.7
let fractions[3] = 0.8

* kvco from the holding code at 0.30 to 0.70 vdd in steps of 0.1 vdd, three-point differences
let f_hold = vector(5)
let spacing = 0.1

let freq = vector(48)
let codes = vector(48)
let tunes = vector(48)
let f_shift = 0
let kvco = vector(5)
let f_top = 0
let failures = 0
let hold_code = 0
let amp_min = 10
let amp_max = 0
let core_current = 0

* largest terminal voltages over every run, as |v| in volts, over both tanks and both
* dividers and buffers. Every nmos has its bulk on vss except the upper varactor sections,
* whose isolated p-wells are on vtune.
let switch_gd = 0
let switch_gs = 0
let switch_ds = 0
let coupling_gd = 0
let coupling_gs = 0
let coupling_ds = 0
let tank_gb = 0
let bank_gd = 0
let bank_ds = 0
let bank_gb = 0
let upper_gc = 0
let lower_gc = 0
let lower_gb = 0
let divider_gs = 0
let divider_gd = 0
let buffer_gs = 0
let buffer_gd = 0

save i_p i_n q_p q_n vdd vtune vcore#branch b0 b1 b2 b3
save xcore.si_p xcore.si_n xcore.sq_p xcore.sq_n xcore.tail
save xcore.ga_ip xcore.ga_in xcore.ga_qp xcore.ga_qn xcore.gb_ip xcore.gb_in xcore.gb_qp xcore.gb_qn
save xcore.bi0_p xcore.bi0_n xcore.bi1_p xcore.bi1_n xcore.bi2_p xcore.bi2_n xcore.bi3_p xcore.bi3_n
save xcore.bq0_p xcore.bq0_n xcore.bq1_p xcore.bq1_n xcore.bq2_p xcore.bq2_n xcore.bq3_p xcore.bq3_n
save xdiv2_i.tail_m xdiv2_i.track_m xdiv2_i.hold_m xdiv2_q.tail_m xdiv2_q.track_m xdiv2_q.hold_m
save xbuf_i.tail xbuf_q.tail out_ip out_in out_qp out_qn

let run = 0
let runs = 52
while run < runs
  let code = 0
  let fraction_now = 0.5
  let shift_now = 0
  if run < 49
    let code = floor(run / 3)
    let point = run % 3
    if run = 48
      let code = 0
      let point = 3
    end
    let fraction_now = fractions[point]
  end
  if run = 49
    let code = hold_code
    let fraction_now = 0.4
  end
  if run = 50
    let code = hold_code
    let fraction_now = 0.6
  end
  if run = 51
    let code = hold_code
    let shift_now = 0.03
  end

  * step and stop from the frequencies already read
  let f_step = f_ceiling
  let f_stop = f_floor
  if (run < 48) & (code > 0)
    let f_step = freq[run - 3] * 1e9
    let f_stop = f_step
  end
  * the supply point takes the mid-window point's step, so trap's error cancels in the pushing
  if (run > 48) & (hold_code > 0)
    let f_step = freq[3 * hold_code - 2] * 1e9
    if run = 50
      let f_step = freq[3 * hold_code - 1] * 1e9
    end
  end
  if run > 48
    let f_stop = freq[3 * hold_code] * 1e9
  end
  let time_step = 1 / (steps_least * f_step)
  let stop = settle + stop_cycles / f_stop + 2 * time_step
  let bit0_now = code % 2
  let bit1_now = floor(code / 2) % 2
  let bit2_now = floor(code / 4) % 2
  let bit3_now = floor(code / 8) % 2

  * reset before every run, because a run that follows another one in
  * this process otherwise reads up to 40 MHz low
  alterparam fraction = $&fraction_now
  alterparam supply_shift = $&shift_now
  alterparam bit0 = $&bit0_now
  alterparam bit1 = $&bit1_now
  alterparam bit2 = $&bit2_now
  alterparam bit3 = $&bit3_now
  reset
  tran $&time_step $&stop 0 $&time_step

  * mean period over the window once the swing has settled
  let i_diff = v(i_p) - v(i_n)
  let t_first = 0
  let t_last = 0
  let f_now = 0
  meas tran t_first when i_diff=0 rise=$&window_first td=$&settle
  meas tran t_last when i_diff=0 rise=$&window_last td=$&settle
  if t_last > t_first
    let f_now = (window_last - window_first) / (t_last - t_first) / 1e9
  end
  if f_now * 1e9 * time_step * steps_least > 1
    let f_now = 0
  end
  if f_now = 0
    let const.failures = const.failures + 1
  end

  if f_now > 0
    * single-ended swing of each tank
    meas tran ip_max max v(i_p) from=$&t_first to=$&t_last
    meas tran ip_min min v(i_p) from=$&t_first to=$&t_last
    meas tran qp_max max v(q_p) from=$&t_first to=$&t_last
    meas tran qp_min min v(q_p) from=$&t_first to=$&t_last
    let amp_now = min(ip_max - ip_min, qp_max - qp_min) / 2
    let const.amp_min = min(const.amp_min, amp_now)
    let const.amp_max = max(const.amp_max, max(ip_max - ip_min, qp_max - qp_min) / 2)

    * terminal voltages of the tank-connected devices
    * switches M1 to M4: drain on its tank node, gate on the other node, source on s_p or s_n
    let stress = max(abs(v(i_n) - v(i_p)), abs(v(q_n) - v(q_p)))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.switch_gd = max(const.switch_gd, s_value)
    let stress = max(max(abs(v(i_n) - v(xcore.si_p)), abs(v(i_p) - v(xcore.si_n))), max(abs(v(q_n) - v(xcore.sq_p)), abs(v(q_p) - v(xcore.sq_n))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.switch_gs = max(const.switch_gs, s_value)
    let stress = max(max(abs(v(i_p) - v(xcore.si_p)), abs(v(i_n) - v(xcore.si_n))), max(abs(v(q_p) - v(xcore.sq_p)), abs(v(q_n) - v(xcore.sq_n))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.switch_ds = max(const.switch_ds, s_value)

    * coupling M5 to M8: gate on the other tank, drain on s_p or s_n, source on the tail
    let stress = max(max(abs(v(q_p) - v(xcore.si_p)), abs(v(q_n) - v(xcore.si_n))), max(abs(v(i_n) - v(xcore.sq_p)), abs(v(i_p) - v(xcore.sq_n))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.coupling_gd = max(const.coupling_gd, s_value)
    let stress = max(max(abs(v(q_p) - v(xcore.tail)), abs(v(q_n) - v(xcore.tail))), max(abs(v(i_p) - v(xcore.tail)), abs(v(i_n) - v(xcore.tail))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.coupling_gs = max(const.coupling_gs, s_value)
    let stress = max(max(abs(v(xcore.si_p) - v(xcore.tail)), abs(v(xcore.si_n) - v(xcore.tail))), max(abs(v(xcore.sq_p) - v(xcore.tail)), abs(v(xcore.sq_n) - v(xcore.tail))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.coupling_ds = max(const.coupling_ds, s_value)

    * the tank nodes against vss: gate to bulk of the switches, the coupling pair and the
    * divider and buffer inputs
    let stress = max(max(abs(v(i_p)), abs(v(i_n))), max(abs(v(q_p)), abs(v(q_n))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.tank_gb = max(const.tank_gb, s_value)

    * bank switches, every bit of both tanks: gate on its bit, drain and source on the lower plates
    let stress = max(max(max(abs(v(b0) - v(xcore.bi0_p)), abs(v(b0) - v(xcore.bi0_n))), max(abs(v(b1) - v(xcore.bi1_p)), abs(v(b1) - v(xcore.bi1_n)))), max(max(abs(v(b2) - v(xcore.bi2_p)), abs(v(b2) - v(xcore.bi2_n))), max(abs(v(b3) - v(xcore.bi3_p)), abs(v(b3) - v(xcore.bi3_n)))))
    let stress = max(stress, max(max(max(abs(v(b0) - v(xcore.bq0_p)), abs(v(b0) - v(xcore.bq0_n))), max(abs(v(b1) - v(xcore.bq1_p)), abs(v(b1) - v(xcore.bq1_n)))), max(max(abs(v(b2) - v(xcore.bq2_p)), abs(v(b2) - v(xcore.bq2_n))), max(abs(v(b3) - v(xcore.bq3_p)), abs(v(b3) - v(xcore.bq3_n))))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.bank_gd = max(const.bank_gd, s_value)
    let stress = max(max(max(abs(v(xcore.bi0_p) - v(xcore.bi0_n)), abs(v(xcore.bi1_p) - v(xcore.bi1_n))), max(abs(v(xcore.bi2_p) - v(xcore.bi2_n)), abs(v(xcore.bi3_p) - v(xcore.bi3_n)))), max(max(abs(v(xcore.bq0_p) - v(xcore.bq0_n)), abs(v(xcore.bq1_p) - v(xcore.bq1_n))), max(abs(v(xcore.bq2_p) - v(xcore.bq2_n)), abs(v(xcore.bq3_p) - v(xcore.bq3_n)))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.bank_ds = max(const.bank_ds, s_value)
    let stress = max(max(abs(v(b0)), abs(v(b1))), max(abs(v(b2)), abs(v(b3))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.bank_gb = max(const.bank_gb, s_value)

    * varactors: drains and sources on vtune; the upper sections' bulk is vtune, the lower ones' vss
    let stress = max(max(abs(v(xcore.ga_ip) - v(vtune)), abs(v(xcore.ga_in) - v(vtune))), max(abs(v(xcore.ga_qp) - v(vtune)), abs(v(xcore.ga_qn) - v(vtune))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.upper_gc = max(const.upper_gc, s_value)
    let stress = max(max(abs(v(xcore.gb_ip) - v(vtune)), abs(v(xcore.gb_in) - v(vtune))), max(abs(v(xcore.gb_qp) - v(vtune)), abs(v(xcore.gb_qn) - v(vtune))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.lower_gc = max(const.lower_gc, s_value)
    let stress = max(max(abs(v(xcore.gb_ip)), abs(v(xcore.gb_in))), max(abs(v(xcore.gb_qp)), abs(v(xcore.gb_qn))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.lower_gb = max(const.lower_gb, s_value)

    * divide-by-2 and buffer inputs of both tanks
    let stress = max(max(abs(v(i_p) - v(xdiv2_i.tail_m)), abs(v(i_n) - v(xdiv2_i.tail_m))), max(abs(v(q_p) - v(xdiv2_q.tail_m)), abs(v(q_n) - v(xdiv2_q.tail_m))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.divider_gs = max(const.divider_gs, s_value)
    let stress = max(max(abs(v(i_p) - v(xdiv2_i.track_m)), abs(v(i_n) - v(xdiv2_i.hold_m))), max(abs(v(q_p) - v(xdiv2_q.track_m)), abs(v(q_n) - v(xdiv2_q.hold_m))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.divider_gd = max(const.divider_gd, s_value)
    let stress = max(max(abs(v(i_p) - v(xbuf_i.tail)), abs(v(i_n) - v(xbuf_i.tail))), max(abs(v(q_p) - v(xbuf_q.tail)), abs(v(q_n) - v(xbuf_q.tail))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.buffer_gs = max(const.buffer_gs, s_value)
    let stress = max(max(abs(v(i_p) - v(out_in)), abs(v(i_n) - v(out_ip))), max(abs(v(q_p) - v(out_qn)), abs(v(q_n) - v(out_qp))))
    meas tran s_value max stress from=$&t_first to=$&t_last
    let const.buffer_gd = max(const.buffer_gd, s_value)

    let core_now = 0
    meas tran core_now avg vcore#branch from=$&t_first to=$&t_last
  end

  if run = 0
    let const.vdd_nominal = v(vdd)[0]
  end
  echo point run=$&run code=$&code fraction=$&fraction_now supply_shift=$&shift_now f_ghz=$&f_now
  if run < 48
    let const.freq[run] = f_now
    let const.codes[run] = code
    let const.tunes[run] = fraction_now
  end
  if run = 48
    let const.f_top = f_now
  end
  if run = 49
    let const.f_hold[1] = f_now
  end
  if run = 50
    let const.f_hold[3] = f_now
  end
  if run = 51
    let const.f_shift = f_now
  end
  if (run = 25) & (f_now > 0)
    let const.core_current = core_now
  end
  setplot const
  destroy all

  * the code that holds 5.000 GHz, from the range points
  if run = 48
    let hold_code = -1
    let hold_error = 1
    let code = 0
    while code < 16
      let low = freq[3 * code]
      let high = freq[3 * code + 2]
      if (low <= 5.0) & (high >= 5.0) & (abs(freq[3 * code + 1] - 5.0) < hold_error)
        let hold_error = abs(freq[3 * code + 1] - 5.0)
        let hold_code = code
      end
      let code = code + 1
    end
    if hold_code < 0
      let failures = failures + 1
      let hold_code = 7
    end
    let f_hold[0] = freq[3 * hold_code]
    let f_hold[2] = freq[3 * hold_code + 1]
    let f_hold[4] = freq[3 * hold_code + 2]
  end
  let run = run + 1
end

* vtune that holds 5.000 GHz, linear between the five points of the holding code
let hold_fraction = 0
let segment = 0
while segment < 4
  if (f_hold[segment] <= 5.0) & (f_hold[segment + 1] >= 5.0)
    let hold_fraction = 0.3 + spacing * (segment + (5.0 - f_hold[segment]) / (f_hold[segment + 1] - f_hold[segment]))
  end
  let segment = segment + 1
end

* range figures
let fmin = freq[0]
let fmax = freq[2]
let step_max = 0
let overlap_min = 100
let code = 0
while code < 15
  let low_index = 3 * code
  let next_index = 3 * (code + 1)
  let fmin = min(fmin, freq[next_index])
  let fmax = max(fmax, freq[next_index + 2])
  let step = freq[low_index + 1] - freq[next_index + 1]
  let step_max = max(step_max, step)
  let range_this = freq[low_index + 2] - freq[low_index]
  let range_next = freq[next_index + 2] - freq[next_index]
  let shared = freq[next_index + 2] - freq[low_index]
  let overlap = 100 * shared / max(range_this, range_next)
  let overlap_min = min(overlap_min, overlap)
  let code = code + 1
end
let step_max_mhz = 1000 * step_max
let step_volts = spacing * vdd_nominal
let kvco[0] = (4 * f_hold[1] - 3 * f_hold[0] - f_hold[2]) * 1e3 / (2 * step_volts)
let kvco[1] = (f_hold[2] - f_hold[0]) * 1e3 / (2 * step_volts)
let kvco[2] = (f_hold[3] - f_hold[1]) * 1e3 / (2 * step_volts)
let kvco[3] = (f_hold[4] - f_hold[2]) * 1e3 / (2 * step_volts)
let kvco[4] = (3 * f_hold[4] - 4 * f_hold[3] + f_hold[2]) * 1e3 / (2 * step_volts)
let kvco_ratio = vecmax(kvco) / vecmin(kvco)

* supply pushing at mid window, vtune held at 0.50 of the nominal supply
let pushing = (f_shift - f_hold[2]) * 1e3 / 0.03
let core_ma = core_current * 1e3

* no figure is printed from a failed or missing run
if failures > 0
  echo measurement failures = $&failures
else
  echo fmin_ghz = $&fmin
  echo fmax_ghz = $&fmax
  echo overlap_min_pct = $&overlap_min
  echo step_max_mhz = $&step_max_mhz
  echo fmax_code0_top_ghz = $&f_top
  echo hold_code = $&hold_code
  echo hold_vtune_frac = $&hold_fraction
  let k0 = kvco[0]
  let k1 = kvco[1]
  let k2 = kvco[2]
  let k3 = kvco[3]
  let k4 = kvco[4]
  echo kvco_030_mhz_per_v = $&k0
  echo kvco_040_mhz_per_v = $&k1
  echo kvco_050_mhz_per_v = $&k2
  echo kvco_060_mhz_per_v = $&k3
  echo kvco_070_mhz_per_v = $&k4
  echo kvco_ratio = $&kvco_ratio
  echo pushing_mhz_per_v = $&pushing
  echo core_current_ma = $&core_ma
  echo amp_se_min_v = $&amp_min
  echo amp_se_max_v = $&amp_max
  echo switch_vgd_max_v = $&switch_gd
  echo switch_vgs_max_v = $&switch_gs
  echo switch_vds_max_v = $&switch_ds
  echo switch_vgb_max_v = $&tank_gb
  echo coupling_vgd_max_v = $&coupling_gd
  echo coupling_vgs_max_v = $&coupling_gs
  echo coupling_vds_max_v = $&coupling_ds
  echo coupling_vgb_max_v = $&tank_gb
  echo bank_vgd_max_v = $&bank_gd
  echo bank_vds_max_v = $&bank_ds
  echo bank_vgb_max_v = $&bank_gb
  echo varactor_upper_vgc_max_v = $&upper_gc
  echo varactor_upper_vgb_max_v = $&upper_gc
  echo varactor_lower_vgc_max_v = $&lower_gc
  echo varactor_lower_vgb_max_v = $&lower_gb
  let varactor_gc = max(upper_gc, lower_gc)
  let varactor_gb = max(upper_gc, lower_gb)
  echo varactor_vgc_max_v = $&varactor_gc
  echo varactor_vgb_max_v = $&varactor_gb
  echo divider_vgs_max_v = $&divider_gs
  echo divider_vgd_max_v = $&divider_gd
  echo divider_vgb_max_v = $&tank_gb
  echo buffer_vgs_max_v = $&buffer_gs
  echo buffer_vgd_max_v = $&buffer_gd
  echo buffer_vgb_max_v = $&tank_gb
end

* tuning table for the plot and the logic's plant table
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
