reif_pfd transfer, reset pulse and output skew
* ----------------------------------------------------------------------------
* reif_pfd_transfer.spice   phase transfer sweep with 5 fF loads
* ----------------------------------------------------------------------------
.include header.spice
.param dly=0
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ref through 50 Ohm, slow edges
vrefsrc refsrc 0 pulse(0 {vdd} 8n 500p 500p 9.5n 20n)
rref    refsrc ref 50

* fb sharp, 50% points line up at dly=0
vfb fb 0 pulse(0 {vdd} {8.24n+dly} 20p 20p 9.98n 20n)

xpfd vdd vss ref fb vdd up upb dn dnb reif_pfd

* switch gate loads
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

.control
let half = 0
echo "dly_ps  ref_to_fb_ps  up_ps  dn_ps  up_minus_dn_ps  up_skew_r_ps  up_skew_f_ps  dn_skew_r_ps  dn_skew_f_ps"
foreach d -5n -1n -200p -50p -20p 0 10p 20p 30p 40p 50p 80p 200p 1n 5n
  alterparam dly = $d
  reset
  tran 5p 56n
  let half = 0.5*v(vdd)[0]
  meas tran tref when v(ref)=$&half rise=1 from=42n
  meas tran tfb  when v(fb)=$&half rise=1 from=42n
  meas tran upw  trig v(up) val=$&half rise=1 td=42n targ v(up) val=$&half fall=1 td=42n
  meas tran dnw  trig v(dn) val=$&half rise=1 td=42n targ v(dn) val=$&half fall=1 td=42n
  meas tran upr  when v(up)=$&half  rise=1 from=42n
  meas tran upf  when v(up)=$&half  fall=1 from=42n
  meas tran ubf  when v(upb)=$&half fall=1 from=42n
  meas tran ubr  when v(upb)=$&half rise=1 from=42n
  meas tran dnr  when v(dn)=$&half  rise=1 from=42n
  meas tran dnf  when v(dn)=$&half  fall=1 from=42n
  meas tran dbf  when v(dnb)=$&half fall=1 from=42n
  meas tran dbr  when v(dnb)=$&half rise=1 from=42n
  let c1 = (tfb - tref)*1e12
  let c2 = upw*1e12
  let c3 = dnw*1e12
  let c4 = (upw - dnw)*1e12
  let c5 = (upr - ubf)*1e12
  let c6 = (upf - ubr)*1e12
  let c7 = (dnr - dbf)*1e12
  let c8 = (dnf - dbr)*1e12
  echo "RESULT $d $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8"
end
.endc
.end
