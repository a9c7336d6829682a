reif_pfd static offset against ref edge time
* ----------------------------------------------------------------------------
* reif_pfd_offset.spice   aligned edges, ref edge 200 ps to 1 ns
* ----------------------------------------------------------------------------
.include header.spice
.param tedge=500p
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ref through 50 Ohm
vrefsrc refsrc 0 pulse(0 {vdd} 8n {tedge} {tedge} {10n-tedge} 20n)
rref    refsrc ref 50

* fb sharp, 50% points line up with ref
vfb fb 0 pulse(0 {vdd} {8n+tedge/2-10p} 20p 20p 9.98n 20n)

xpfd vdd vss ref fb vdd up upb dn dnb reif_pfd

* switch gate loads
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

.control
echo "edge_ps  ref_to_fb_ps  up_ps  dn_ps  up_minus_dn_ps"
foreach t 200p 500p 1n
  alterparam tedge = $t
  reset
  tran 5p 56n
  let half = 0.5*v(vdd)[0]
  meas tran tref when v(ref)=$&half rise=1 from=42n
  meas tran tfb  when v(fb)=$&half rise=1 from=42n
  meas tran upw  trig v(up) val=$&half rise=1 td=42n targ v(up) val=$&half fall=1 td=42n
  meas tran dnw  trig v(dn) val=$&half rise=1 td=42n targ v(dn) val=$&half fall=1 td=42n
  let c1 = (tfb - tref)*1e12
  let c2 = upw*1e12
  let c3 = dnw*1e12
  let c4 = (upw - dnw)*1e12
  echo "RESULT $t $&c1 $&c2 $&c3 $&c4"
end
.endc
.end
