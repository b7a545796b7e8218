loop filter impedance, preset settling and switch leakage
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.temp 27
.include ../build/netlists/lpf.spice
.include sg13g2_stdcell.spice
.options method=trap

vdd vdd 0 {vdd}
vmid vmid 0 {0.5*vdd}

* preset through a kit buffer, as from the logic
vsel sel 0 pulse(0 {vdd} 20n 30p 30p 3u 6u)
xbuf preset sel vdd 0 sg13g2_buf_1

* filter under test, probed by a current into vtune
xlpf 0 vtune preset vmid lpf
iprobe 0 vtune dc 0 ac 1
.ic v(vtune)=0 v(xlpf.zero)=0

* copies with preset low and vtune held at the window edges
vlow vlow 0 {0.3*vdd}
vhigh vhigh 0 {0.7*vdd}
xlow 0 vlow 0 vmid lpf
xhigh 0 vhigh 0 vmid lpf

.control
set num_threads=1

op
let leak_low_pa = -1e12*i(vlow)
let leak_high_pa = -1e12*i(vhigh)
print leak_low_pa leak_high_pa

ac dec 50 10k 1g
let zmag = abs(v(vtune))
let zph = 180/pi*cph(v(vtune))
meas ac z_low find zmag at=0.5e6
meas ac z_high find zmag at=12.8e6
meas ac ph_low find zph at=0.5e6
meas ac ph_high find zph at=12.8e6
meas ac ph_max max zph from=100e3 to=100e6
meas ac z_10k find zmag at=10e3
let zlpf_0p5mhz_kohm = z_low/1e3
let zlpf_12p8mhz_kohm = z_high/1e3
let phase_0p5mhz_deg = ph_low
let phase_12p8mhz_deg = ph_high
let phase_peak_deg = ph_max
let ctotal_pf = 1e12/(2*pi*10e3*z_10k)
print zlpf_0p5mhz_kohm zlpf_12p8mhz_kohm phase_0p5mhz_deg phase_12p8mhz_deg phase_peak_deg ctotal_pf

tran 1n 2u uic
let err = abs(v(vtune)-v(vmid))
let err_zero = abs(v(xlpf.zero)-v(vmid))
meas tran t_vtune when err=6m fall=last
meas tran t_zero when err_zero=6m fall=last
meas tran t_edge when v(preset)=0.6 rise=1
meas tran v_end find v(vtune) at=1.99u
let preset_settle_vtune_ns = (t_vtune-t_edge)*1e9
let preset_settle_zero_ns = (t_zero-t_edge)*1e9
let vtune_end_v = v_end

print preset_settle_vtune_ns preset_settle_zero_ns vtune_end_v
.endc
.end
