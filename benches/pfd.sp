pfd reset width, net up minus dn width and pump charge against phase error

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.include ../build/netlists/pfd.spice
.include ../build/netlists/cp.spice
.include ../build/netlists/lpf.spice

* err_ps > 0 means ref leads div
.param tref=6.4n edge=40p err_ps=0

vdd vdd 0 {vdd}
vref src_ref 0 pulse(0 {vdd} 1n {edge} {edge} {tref/2-edge} {tref})
rref src_ref ref 50
vdiv src_div 0 pulse(0 {vdd} {1n+err_ps*1p} {edge} {edge} {tref/2-edge} {tref})
rdiv src_div div 50
xpfd vdd 0 ref div up up_b dn dn_b pfd

* both flip-flops start clear, away from the op point that has the reset loop at mid-rail
.nodeset v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}

* the pump is the load, its filter starting at mid window
cup up 0 3f
cupb up_b 0 3f
cdn dn 0 3f
cdnb dn_b 0 3f
vddcp vddcp 0 {vdd}
iref iref 0 20u
xcp vddcp 0 up up_b dn dn_b cp_out iref 0 vddcp vddcp cp
vmeter cp_out vtune 0
xlpf 0 vtune 0 vmid lpf
vmid vmid 0 {0.5*vdd}
.ic v(vtune)={0.5*vdd} v(xlpf.zero)={0.5*vdd} v(xcp.dummy)={0.5*vdd}

.options method=trap
.tran 1p 23.4n 0 2p

.control
set num_threads=1

* widths on the second pair of edges, at 7.4 ns; pump charge on the fourth, at 20.2 ns
foreach e -500 -100 -20 0 20 100 500
  alterparam err_ps = $e
  reset
  run
  let vsup = mean(v(vdd))
  let vh = 0.5 * vsup
  meas tran q_up integ v(up) from=5.4n to=10.2n
  meas tran q_dn integ v(dn) from=5.4n to=10.2n
  let net = (q_up - q_dn) / vsup * 1e12
  meas tran q_cycle integ i(vmeter) from=17.0n to=23.4n
  let charge = q_cycle * 1e15
  if $e < 0
    let mag_e = abs($e)
    set tag = m$&mag_e
  else
    set tag = p$e
  end
  echo "net_width_ps_$tag = $&net"
  echo "charge_fc_$tag = $&charge"
  if $e = 0
    meas tran t_up_rise when v(up)=vh rise=1 td=5.4n
    meas tran t_up_fall when v(up)=vh fall=1 td=t_up_rise
    meas tran t_dn_rise when v(dn)=vh rise=1 td=5.4n
    meas tran t_dn_fall when v(dn)=vh fall=1 td=t_dn_rise
    meas tran t_upb_fall when v(up_b)=vh fall=1 td=5.4n
    meas tran t_dnb_fall when v(dn_b)=vh fall=1 td=5.4n
    meas tran i_avg avg i(vdd) from=17.0n to=23.4n
    let reset_up = (t_up_fall - t_up_rise) * 1e12
    let reset_dn = (t_dn_fall - t_dn_rise) * 1e12
    let skew_up = (t_upb_fall - t_up_rise) * 1e12
    let skew_dn = (t_dnb_fall - t_dn_rise) * 1e12
    let idd = -i_avg * 1e6
    echo "reset_width_up_ps = $&reset_up"
    echo "reset_width_dn_ps = $&reset_dn"
    echo "skew_up_b_ps = $&skew_up"
    echo "skew_dn_b_ps = $&skew_dn"
    echo "idd_ua = $&idd"
  end
end

* aligned clocks again, ten cycles, for the settled charge a cycle with the pump as the load
alterparam err_ps = 0
reset
tran 1p 61.8n 0 2p
meas tran q_settled integ i(vmeter) from=55.4n to=61.8n
let charge_settled = q_settled * 1e15
echo "charge_aligned_fc = $&charge_settled"
rusage cputime
.endc
.end
