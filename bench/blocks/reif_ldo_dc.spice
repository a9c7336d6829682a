reif_ldo dc bench
* ----------------------------------------------------------------------------
* reif_ldo_dc.spice   transfer, load and line regulation, dropout, disable
* ----------------------------------------------------------------------------
.include header.spice

vdd  vdd   0 {vdd}
ven  en    0 {vdd}
vc   vctrl 0 {0.5*vdd}

* nbias reference
ib   0 nbias 10u
xmb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xldo vdd 0 nbias en vctrl vreg reif_ldo

* ring load as a resistor
rload vreg 0 800

.control
op
let vnom = v(vdd)
set vnominal = "$&vnom"

* transfer at 1.1 mA
dc vc 0.8 1.0 0.002
let gain = deriv(v(vreg))
let err_mv = (v(vreg) - v(vctrl))*1000
meas dc err_lo_mv  find err_mv at=0.846
meas dc err_mid_mv find err_mv at=0.9
meas dc err_hi_mv  find err_mv at=0.954
meas dc gain_lo    find gain at=0.846
meas dc gain_mid   find gain at=0.9
meas dc gain_hi    find gain at=0.954

* load regulation at vctrl 0.9
foreach r 2250 800 600
  alter rload = $r
  alter vc = 0.9
  op
  let i_ma = v(vreg)/$r*1000
  let pass_ma = 1000*@m.xldo.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
  let e_mv = (v(vreg) - 0.9)*1000
  echo load r $r i_ma $&i_ma err_mv $&e_mv pass_ma $&pass_ma
end

* line regulation at 1.1 mA
alter rload = 800
dc vdd 1.62 1.98 0.01
meas dc v_lo   find v(vreg) at=1.71
meas dc v_hi   find v(vreg) at=1.89
let line_db = db(abs(v_hi - v_lo)/0.18)
print line_db

* dropout, 1.5 mA at the top of the window
alter rload = 636
alter vc = 0.954
dc vdd 1.5 1.9 0.01
meas dc v_drop  find v(vreg) at=1.62
meas dc v_full  find v(vreg) at=1.8
meas dc g_drop  find v(xldo.gate) at=1.62
let drop_loss_mv = (v_full - v_drop)*1000
print drop_loss_mv

* vctrl needed for 0.954 V out at 1.62 V
alter vdd = 1.62
dc vc 0.9 1.05 0.001
meas dc vc_need  when v(vreg)=0.954
meas dc g_need   find v(xldo.gate) when v(vreg)=0.954
meas dc t_need   find v(xldo.tail) when v(vreg)=0.954

* disable
alter vdd = $vnominal
alter rload = 800
alter vc = 0.9
alter ven = 0
op
let off_ua = -1e6*i(vdd)
echo off vreg $&v(vreg) gate $&v(xldo.gate) supply_ua $&off_ua
.endc
.end
