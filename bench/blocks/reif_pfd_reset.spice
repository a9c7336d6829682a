reif_pfd reset pulse at coincident edges
* ----------------------------------------------------------------------------
* reif_pfd_reset.spice   reset pulse width with aligned sharp edges
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* Both inputs get 20 ps edges here, so the latches see the same edge and the
* shorter of the two pulses is exactly the reset pulse.
vrefsrc refsrc 0 pulse(0 {vdd} 8n 20p 20p 9.98n 20n)
rref    refsrc ref 50
vfb     fb     0 pulse(0 {vdd} 8n 20p 20p 9.98n 20n)

xpfd vdd vss ref fb vdd up upb dn dnb reif_pfd

* switch gate loads
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

.control
tran 5p 56n
let half = 0.5*v(vdd)[0]
meas tran upw  trig v(up) val=$&half rise=1 td=42n targ v(up) val=$&half fall=1 td=42n
meas tran dnw  trig v(dn) val=$&half rise=1 td=42n targ v(dn) val=$&half fall=1 td=42n
meas tran upmax max v(up) from=47n to=50n
meas tran dnmax max v(dn) from=47n to=50n
let c1 = upw*1e12
let c2 = dnw*1e12
let c3 = upmax/v(vdd)[0]
let c4 = dnmax/v(vdd)[0]
echo "up_ps  dn_ps  up_peak/vdd  dn_peak/vdd"
echo "RESULT $&c1 $&c2 $&c3 $&c4"
.endc
.end
