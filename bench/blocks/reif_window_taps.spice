* reif_window_taps   taps against their limits over temperature
.include header.spice

* ------------------------------------------------------------------
* reif_window_taps.spice   tap levels at -40, 27 and 125 C
* ------------------------------------------------------------------

.csparam vsupply={vdd}

* nbias comes from the bias block, as in the loop, because the core OTA's
* systematic offset follows its tail current.
vdd   vdd  0 {vdd}
xbias vdd 0 vdd nbias pbias ncp reif_bias
vc    vctrl 0 0.9
xw    vdd 0 nbias vctrl 0 0 hi lo reif_window

.control
* limits
set vhi_min = 0.975
set vlo_max = 0.862
set mid_tol = 0.0005

* Counters are held as variables, since each analysis starts a new plot.
* Every plot is destroyed before the next analysis, so an operating point that
* is not solved leaves no vectors, the counters break and taps_in_limits is
* never printed.
set points = 0
set failures = 0
echo "temp_c  vref_v  vlo_v  vmid_v  vhi_v  ratio  mid_error_mv"
foreach t -40 27 125
  set temp = $t
  destroy all
  op
  let ratio = v(xw.vhi)/v(xw.vlo)
  let mid_error = v(xw.vmid) - (v(xw.vhi) + v(xw.vlo))/2
  let mid_error_mv = 1000*mid_error
  echo "TAPS $t $&v(xw.vref) $&v(xw.vlo) $&v(xw.vmid) $&v(xw.vhi) $&ratio $&mid_error_mv"
  let bad = (v(xw.vhi) lt $vhi_min) + (v(xw.vlo) gt $vlo_max) + (abs(mid_error) gt $mid_tol)
  let bad = bad + (v(xw.vhi) le v(xw.vlo))
  let count = $points + length(v(xw.vhi))
  set points = "$&count"
  let count = $failures + (bad gt 0)
  set failures = "$&count"
end

let points_run = $points
let points_failed = $failures
let taps_in_limits = (points_run eq 3) * (points_failed eq 0)
print points_run points_failed taps_in_limits
.endc
.end
