charge pump currents, trim codes and drift in the loop filter
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.include ../build/netlists/cp.spice
.include ../build/netlists/lpf.spice
.options method=trap

vdd vdd 0 {vdd}
iref iref 0 20u

* pfd outputs, 150 ps pulses every 6.4 ns with 25 ps edges behind 50 ohm
vup up_src 0 dc 0 pulse(0 {vdd} 2n 25p 25p 125p 6.4n)
vupb up_b_src 0 dc {vdd} pulse({vdd} 0 2n 25p 25p 125p 6.4n)
vdn dn_src 0 dc 0 pulse(0 {vdd} 2n 25p 25p 125p 6.4n)
vdnb dn_b_src 0 dc {vdd} pulse({vdd} 0 2n 25p 25p 125p 6.4n)
rup up_src up 50
rupb up_b_src up_b 50
rdn dn_src dn 50
rdnb dn_b_src dn_b 50

vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
ven en 0 {vdd}

xcp vdd 0 up up_b dn dn_b vtune iref trim0 trim1 en cp
xlpf 0 vtune 0 vmid lpf
vmid vmid 0 {0.5*vdd}

* output held for the dc runs, opened for the transient
vforce force 0 {0.5*vdd}
rforce force vtune 1m

.ic v(vtune)={0.5*vdd} v(xlpf.zero)={0.5*vdd}

.control
set num_threads=1

* supply from the deck, so the corner's vdd applies
op
let vsup = v(vdd)
let vhalf = 0.5*v(vdd)
set vs = "$&vsup"
set vmid = "$&vhalf"

* up only
alter vup dc=$vs
alter vupb dc=0
dc vforce 0.24 0.96 0.01
let iup = i(vforce)

* dn only
alter vup dc=0
alter vupb dc=$vs
alter vdn dc=$vs
alter vdnb dc=0
dc vforce 0.24 0.96 0.01
let idn = -i(vforce)
let iup = dc1.iup
let mismatch = 200*(iup-idn)/(iup+idn)
meas dc up_mid find iup at=0.6
meas dc dn_mid find idn at=0.6
meas dc up_low find iup at=0.24
meas dc dn_low find idn at=0.24
meas dc up_high find iup at=0.96
meas dc dn_high find idn at=0.96
meas dc mm_max max mismatch from=0.36 to=0.84
meas dc mm_min min mismatch from=0.36 to=0.84
let icp_up_ua = up_mid*1e6
let icp_dn_ua = dn_mid*1e6
let mismatch_max_pct = max(abs(mm_max), abs(mm_min))
let icp_up_0p2vdd_ua = up_low*1e6
let icp_dn_0p2vdd_ua = dn_low*1e6
let icp_up_0p8vdd_ua = up_high*1e6
let icp_dn_0p8vdd_ua = dn_high*1e6
print icp_up_ua icp_dn_ua mismatch_max_pct mm_max mm_min
print icp_up_0p2vdd_ua icp_dn_0p2vdd_ua icp_up_0p8vdd_ua icp_dn_0p8vdd_ua

* trim codes at mid window
alter vforce dc=$vmid
foreach code 0 1 2 3
  if $code = 0
    alter vtrim0 dc=0
    alter vtrim1 dc=0
  end
  if $code = 1
    alter vtrim0 dc=$vs
    alter vtrim1 dc=0
  end
  if $code = 2
    alter vtrim0 dc=0
    alter vtrim1 dc=$vs
  end
  if $code = 3
    alter vtrim0 dc=$vs
    alter vtrim1 dc=$vs
  end
  alter vup dc=$vs
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$vs
  op
  let up_code = i(vforce)*1e6
  set up_value = "$&up_code"
  alter vup dc=0
  alter vupb dc=$vs
  alter vdn dc=$vs
  alter vdnb dc=0
  op
  let dn_code = -i(vforce)*1e6
  echo "icp_up_ua_code$code = $up_value"
  echo "icp_dn_ua_code$code = $&dn_code"
end
alter vtrim0 dc=0
alter vtrim1 dc=$vs

* enable low, both switches on vtune
alter ven dc=0
alter vup dc=$vs
alter vupb dc=0
alter vdn dc=$vs
alter vdnb dc=0
op
let icp_disabled_na = i(vforce)*1e9
print icp_disabled_na
alter ven dc=$vs

* equal pulses into the filter, 100 reference cycles
alter vup dc=0
alter vupb dc=$vs
alter vdn dc=0
alter vdnb dc=$vs
alter rforce resistance=1e12
tran 2p 644n 0 5p
meas tran v_start find v(vtune) at=129.9n
meas tran v_stop find v(vtune) at=641.9n
let drift_per_cycle_uv = (v_stop-v_start)/80*1e6
print drift_per_cycle_uv v_start v_stop
meas tran dummy_min min v(xcp.dummy) from=129n to=642n
meas tran dummy_max max v(xcp.dummy) from=129n to=642n
meas tran supply_ua avg i(vdd) from=129n to=642n
let pump_power_uw = -supply_ua*$vs*1e6
print dummy_min dummy_max pump_power_uw
rusage cputime
.endc
.end
