divider chain toggle test, div2_cml into div16_tspc
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2 coil_q=11
.param fin=5.9e9 amp=0.4
.temp 27
.include ../build/netlists/div2_cml.spice
.include ../build/netlists/div16_tspc.spice
.include sg13g2_stdcell.spice
.options method=trap
.option seed=1

* supplies and bias
vdd vdd 0 {vdd}
vdd2 vdd_div2 0 {vdd}
vdd16 vdd_div16 0 {vdd}
ibias vdd nbias 50u
xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* tank nodes through 100 ohm, with the i/q buffer input estimate
vsp src_p 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 0)
vsn src_n 0 dc {vdd} sin({vdd} {amp} {fin} 0 0 180)
rsp src_p in_p 100
rsn src_n in_n 100
cbp in_p 0 20f
cbn in_n 0 20f

* reset released at 1 ns through a kit buffer
vrst rst_src 0 pwl(0 0 1n 0 1.03n {vdd})
xrst rst_b rst_src vdd 0 sg13g2_buf_1

xdiv2 vdd_div2 0 in_p in_n div2_p div2_n nbias div2_cml
xdiv16 vdd_div16 0 div2_p rst_b div_clk div16_tspc

* wire estimates and the pfd input
cw2p div2_p 0 5f
cw2n div2_n 0 5f
cpfd div_clk 0 20f

* the latches start from an exact balance in simulation, so one side is nudged
.ic v(xdiv2.qm_p)={vdd} v(xdiv2.qm_n)={vdd-0.4}

.control
set num_threads=1
foreach freq 5.9e9 5.0e9
  alterparam fin=$freq
  reset
  let tstep = 1/(100*$freq)
  let tstop = 6e-9 + 12.5*32/$freq
  tran $&tstep $&tstop 0 $&tstep

  let ta = 0
  let tb = 0
  let ratio = 0
  meas tran vsup avg v(vdd) from=1n
  let half = vsup/2
  meas tran ta when v(div_clk)=$&half rise=2 td=6n
  meas tran tb when v(div_clk)=$&half rise=12 td=6n
  if ta > 0 & tb > ta
    let ratio = (tb - ta)*$freq/10
  end
  meas tran i2 avg i(vdd2) from=$&ta to=$&tb
  meas tran i16 avg i(vdd16) from=$&ta to=$&tb
  meas tran inmax max v(in_p) from=$&ta to=$&tb
  meas tran inmin min v(in_p) from=$&ta to=$&tb
  let idiv2 = -1000*i2
  let idiv16 = -1000*i16
  let swing = (inmax - inmin)/2
  if $freq = 5.9e9
    echo "ratio_5p9 = $&ratio"
    echo "idd_div2_ma_5p9 = $&idiv2"
    echo "idd_div16_ma_5p9 = $&idiv16"
    echo "in_peak_v_5p9 = $&swing"
  else
    echo "ratio_5p0 = $&ratio"
    echo "idd_div2_ma_5p0 = $&idiv2"
    echo "idd_div16_ma_5p0 = $&idiv16"
    echo "in_peak_v_5p0 = $&swing"
  end
  destroy all
end
.endc
.end
