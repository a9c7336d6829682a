reif_pfd frequency detection
* ----------------------------------------------------------------------------
* reif_pfd_freq.spice   fb off frequency, up and dn duty
* ----------------------------------------------------------------------------
.include header.spice
.param fbper=22.222n
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* ref through 50 Ohm, slow edges
vrefsrc refsrc 0 pulse(0 {vdd} 8n 500p 500p 9.5n 20n)
rref    refsrc ref 50

* fb sharp at its own period
vfb fb 0 pulse(0 {vdd} 8.24n 20p 20p {fbper/2-20p} {fbper})

xpfd vdd vss ref fb vdd up upb dn dnb reif_pfd

* switch gate loads
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

.control
echo "fb_mhz  up_duty  dn_duty"
foreach p 22.222n 18.182n
  alterparam fbper = $p
  reset
  tran 10p 208n
  let full = v(vdd)[0]
  meas tran upavg avg v(up) from=8n to=208n
  meas tran dnavg avg v(dn) from=8n to=208n
  let f = 1e-6/$p
  let c1 = upavg/full
  let c2 = dnavg/full
  echo "RESULT $&f $&c1 $&c2"
end
.endc
.end
