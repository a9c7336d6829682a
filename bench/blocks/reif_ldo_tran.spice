reif_ldo transient bench
* ----------------------------------------------------------------------------
* reif_ldo_tran.spice   start-up, supply steps, ring ripple, disable
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap

* supply steps of 90 mV
vdd  vdd   0 pwl(0 {vdd} 400n {vdd} 401n {vdd+0.09} 700n {vdd+0.09} 701n {vdd}
+                1000n {vdd} 1001n {vdd-0.09})
ven  en    0 pwl(0 0 20n 0 21n {vdd} 1300n {vdd} 1301n 0)
vc   vctrl 0 {0.5*vdd}

* nbias reference
ib   0 nbias 10u
xmb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xldo vdd 0 nbias en vctrl vreg reif_ldo

* ring load, 1 mA pulses at 2.4 GHz scaled with the ring supply
rload vreg 0 800
cload vreg 0 2p
vtick tick 0 pulse(0 1 0 20p 20p 60p 416.667p)
bring vreg 0 i = 1m*v(tick)*max(v(vreg), 0)/0.9

.control
tran 20p 1500n 0 20p

* start-up from en
meas tran v_set    avg v(vreg) from=390n to=395n
meas tran v_start  pp  v(vreg) from=390n to=395n
let v_dev  = abs(v(vreg) - v_set)
meas tran t_1pc    when v_dev=0.009 fall=last from=21n to=390n
meas tran t_2mv    when v_dev=0.002 fall=last from=21n to=390n
meas tran v_top    max v(vreg) from=21n to=390n
let startup_1pc_ns   = (t_1pc - 21n)*1e9
let startup_2mv_ns   = (t_2mv - 21n)*1e9
let startup_over_mv  = (v_top - v_set)*1000
let ripple_pp_mv     = v_start*1000
print startup_1pc_ns startup_2mv_ns startup_over_mv ripple_pp_mv

* steps: error 200 ns after each
meas tran v_up     avg v(vreg) from=595n  to=600n
meas tran v_upmax  max v(vreg) from=400n  to=600n
meas tran v_ref2   avg v(vreg) from=695n  to=700n
meas tran v_dn     avg v(vreg) from=895n  to=900n
meas tran v_dnmin  min v(vreg) from=700n  to=900n
meas tran v_ref3   avg v(vreg) from=995n  to=1000n
meas tran v_dn2    avg v(vreg) from=1195n to=1200n
meas tran v_dn2min min v(vreg) from=1000n to=1200n
let up_err_mv      = (v_up - v_set)*1000
let up_peak_mv     = (v_upmax - v_set)*1000
let down_err_mv    = (v_dn - v_ref2)*1000
let down_peak_mv   = (v_dnmin - v_ref2)*1000
let low_err_mv     = (v_dn2 - v_ref3)*1000
let low_peak_mv    = (v_dn2min - v_ref3)*1000
print up_err_mv up_peak_mv down_err_mv down_peak_mv low_err_mv low_peak_mv

* disable, 200 ns after en falls
meas tran v_off    find v(vreg) at=1500n
meas tran gate_off find v(xldo.gate) at=1500n
meas tran vdd_off  find v(vdd) at=1500n
meas tran i_off    find i(vdd) at=1500n
.endc
.end
