* reif_window_preset   the logic's preset steps into the loop filter
.include header.spice

* ------------------------------------------------------------------
* reif_window_preset.spice   preset steps, held level and release
* ------------------------------------------------------------------

vdd   vdd  0 {vdd}
ibias vdd  nbias 10u
xdio  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* step sequence
* pre1 pre0 from vmid settled: vlo at 3 us, vhi at 6 us, vmid at 9 us, vhi
* at 12 us, vlo at 15 us, released at 24 us. Every step is held 3 us. The last
* is held 9 us, because with the slow resistor and capacitor corners the C1
* plate is still 0.3 mV from vctrl 6 us after a 130 mV step.
vp0   p0   0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 6u 0 6.0001u {vdd} 15u {vdd} 15.0001u 0)
vp1   p1   0 pwl(0 0 3u 0 3.0001u {vdd} 9u {vdd} 9.0001u 0 12u 0 12.0001u {vdd} 24u {vdd} 24.0001u 0)
xws   vdd 0 nbias vcs p0 p1 his los reif_window
xfs   vcs 0 reif_lpf
.ic v(vcs)=0.92 v(xfs.zero)=0.92

* release from vhi and from vmid at 6 us
vrel  rel  0 pwl(0 {vdd} 6u {vdd} 6.0001u 0)
xwh   vdd 0 nbias vch rel rel hih loh reif_window
xfh   vch 0 reif_lpf
xwm   vdd 0 nbias vcm rel 0 him lom reif_window
xfm   vcm 0 reif_lpf
.ic v(vch)=0.99 v(xfh.zero)=0.99 v(vcm)=0.92 v(xfm.zero)=0.92

.control
tran 2n 25.5u 0 10n

* taps and held levels
meas tran tap_lo  find v(xws.vlo)  at=5.99u
meas tran tap_mid find v(xws.vmid) at=5.99u
meas tran tap_hi  find v(xws.vhi)  at=5.99u
meas tran v_mid0  find v(vcs) at=2.99u
meas tran v_lo1   find v(vcs) at=5.99u
meas tran v_hi2   find v(vcs) at=8.99u
meas tran v_mid3  find v(vcs) at=11.99u
meas tran v_hi4   find v(vcs) at=14.99u
meas tran v_lo5   find v(vcs) at=23.99u
let err_lo_mv  = (v_lo1 - tap_lo)*1e3
let err_mid_mv = (v_mid3 - tap_mid)*1e3
let err_hi_mv  = (v_hi2 - tap_hi)*1e3
print tap_lo tap_mid tap_hi err_lo_mv err_mid_mv err_hi_mv

* settling to 2 mV of the held level
* The last time that vctrl is 2 mV or more from the level it holds at the end
* of the step, so an overshoot counts as well as the approach. Each time
* starts at 1 s, which a failed measurement keeps, so a step that is never
* found reads as unsettled.
let dev1 = abs(v(vcs) - v_lo1)
let dev2 = abs(v(vcs) - v_hi2)
let dev3 = abs(v(vcs) - v_mid3)
let dev4 = abs(v(vcs) - v_hi4)
let dev5 = abs(v(vcs) - v_lo5)
let t1 = 1
let t2 = 1
let t3 = 1
let t4 = 1
let t5 = 1
meas tran t1 when dev1=0.002 from=3u  to=5.99u  cross=last
meas tran t2 when dev2=0.002 from=6u  to=8.99u  cross=last
meas tran t3 when dev3=0.002 from=9u  to=11.99u cross=last
meas tran t4 when dev4=0.002 from=12u to=14.99u cross=last
meas tran t5 when dev5=0.002 from=15u to=23.99u cross=last
let settle_mid_lo_ns = (t1 - 3u)*1e9
let settle_lo_hi_ns  = (t2 - 6u)*1e9
let settle_hi_mid_ns = (t3 - 9u)*1e9
let settle_mid_hi_ns = (t4 - 12u)*1e9
let settle_hi_lo_ns  = (t5 - 15u)*1e9
print settle_mid_lo_ns settle_lo_hi_ns settle_hi_mid_ns settle_mid_hi_ns settle_hi_lo_ns
let settle_worst_ns = max(max(max(settle_mid_lo_ns, settle_lo_hi_ns), max(settle_hi_mid_ns, settle_mid_hi_ns)), settle_hi_lo_ns)
let steps_settled = settle_worst_ns lt 2500
print settle_worst_ns steps_settled

* source resistance
* vctrl's offset from its held level over the current into C1, 0.5 us into
* the two largest steps, one sourcing and one sinking.
meas tran vsu  find v(vcs)      at=6.5u
meas tran zsu  find v(xfs.zero) at=6.5u
meas tran vsi  find v(vcs)      at=15.5u
meas tran zsi  find v(xfs.zero) at=15.5u
let rp_source_ohm = 8e3*(v_hi2 - vsu)/(vsu - zsu)
let rp_sink_ohm   = 8e3*(v_lo5 - vsi)/(vsi - zsi)
print rp_source_ohm rp_sink_ohm

* release glitch
* Largest excursion in the 300 ns after pre falls, its area over that time,
* and the level 1 us later.
meas tran vrs_max max v(vcs) from=24u to=24.3u
meas tran vrs_min min v(vcs) from=24u to=24.3u
meas tran vrs_end find v(vcs) at=25u
meas tran vrh_on  find v(vch) at=5.99u
meas tran vrh_max max v(vch) from=6u to=6.3u
meas tran vrh_min min v(vch) from=6u to=6.3u
meas tran vrh_end find v(vch) at=7u
meas tran vrm_on  find v(vcm) at=5.99u
meas tran vrm_max max v(vcm) from=6u to=6.3u
meas tran vrm_min min v(vcm) from=6u to=6.3u
meas tran vrm_end find v(vcm) at=7u
let glitch_lo_mv  = ((vrs_max - v_lo5) gt (v_lo5 - vrs_min)) ? (vrs_max - v_lo5)*1e3 : (vrs_min - v_lo5)*1e3
let glitch_hi_mv  = ((vrh_max - vrh_on) gt (vrh_on - vrh_min)) ? (vrh_max - vrh_on)*1e3 : (vrh_min - vrh_on)*1e3
let glitch_mid_mv = ((vrm_max - vrm_on) gt (vrm_on - vrm_min)) ? (vrm_max - vrm_on)*1e3 : (vrm_min - vrm_on)*1e3
meas tran ars integ v(vcs) from=24u to=24.3u
meas tran arh integ v(vch) from=6u to=6.3u
meas tran arm integ v(vcm) from=6u to=6.3u
let area_lo_mv_ns  = (ars - v_lo5*0.3u)*1e12
let area_hi_mv_ns  = (arh - vrh_on*0.3u)*1e12
let area_mid_mv_ns = (arm - vrm_on*0.3u)*1e12
let step_lo_mv  = (vrs_end - v_lo5)*1e3
let step_hi_mv  = (vrh_end - vrh_on)*1e3
let step_mid_mv = (vrm_end - vrm_on)*1e3
print glitch_lo_mv glitch_mid_mv glitch_hi_mv
print area_lo_mv_ns area_mid_mv_ns area_hi_mv_ns
print step_lo_mv step_mid_mv step_hi_mv
.endc
.end
