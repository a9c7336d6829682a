* preset_cold   first vmid preset of the loop filter from 0 V
.include header.spice

* ------------------------------------------------------------------
* preset_cold.spice   first vmid preset from 0 V, sizes PRESET_COLD
* ------------------------------------------------------------------

vdd   vdd  0 {vdd}
ibias vdd  nbias 10u
xdio  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid selected from 0.5 us, bias already settled
vsel  sel  0 pulse(0 {vdd} 0.5u 1n 1n 30u 60u)
xw    vdd 0 nbias vc sel 0 hi lo reif_window
xf    vc 0 reif_lpf
.ic v(vc)=0 v(xf.zero)=0

.control
tran 5n 20.5u 0 20n
meas tran v_on find v(vc) at=20.4u
let target = v_on - 0.002
meas tran t_2mv when v(vc)=$&target from=0.5u to=20.4u cross=last
let settle_cold_us = (t_2mv - 0.5u)*1e6
print settle_cold_us v_on
.endc
.end
