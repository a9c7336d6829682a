* preset_cold   first vmid preset of the loop filter from 0 V after the bias enable
.include header.spice

* ------------------------------------------------------------------
* preset_cold.spice   first vmid preset from 0 V, sizes PRESET_COLD
* ------------------------------------------------------------------

vdd   vdd  0 {vdd}

* bias enabled at 0.5 us, pre = 01 held from the start as after reset
ven   en   0 pwl(0 0 0.5u 0 0.501u {vdd})
xbias vdd 0 en nbias pbias ncp reif_bias
cw_pbias pbias 0 20f                                       $ pump mirror gates, estimate
cw_ncp   ncp   0 20f                                       $ pump mirror gates, estimate
xw    vdd 0 nbias vc vdd 0 hi lo reif_window
xf    vc 0 reif_lpf
.ic v(vc)=0 v(xf.zero)=0

.control
tran 5n 12.5u 0 10n

* held level against the tap
meas tran v_on  find v(vc)       at=12.4u
meas tran v_tap find v(xw.vmid)  at=12.4u
let err_mv = (v_on - v_tap)*1e3
meas tran v_peak max v(vc) from=0.5u to=12.4u
let overshoot_mv = (v_peak - v_on)*1e3

* settling from the bias enable
* Times start at 1 s, which a failed measurement keeps, so a preset that is
* never found reads as unsettled.
let dev_vc  = abs(v(vc) - v_on)
let dev_tap = abs(v(xw.vmid) - v_tap)
let t_vc  = 1
let t_tap = 1
meas tran t_vc  when dev_vc=0.002  from=0.5u to=12.4u cross=last
meas tran t_tap when dev_tap=0.002 from=0.5u to=12.4u cross=last
let settle_cold_us = (t_vc - 0.5u)*1e6
let settle_tap_us  = (t_tap - 0.5u)*1e6
let lag_ns = (t_vc - t_tap)*1e9
let cold_settled = settle_cold_us lt 10
print settle_cold_us settle_tap_us lag_ns cold_settled
print v_on v_tap err_mv overshoot_mv
.endc
.end
