reif_pfd static offset with the real pump as load
* ----------------------------------------------------------------------------
* reif_pfd_pump.spice   net pump charge against fb delay
* ----------------------------------------------------------------------------
.include header.spice
.param dly=0
.options method=trap

vdd vdd 0 {vdd}

* ref slow through 50 Ohm, fb sharp
* At dly=0 the vdd/2 points of ref and fb coincide.
vrefsrc refsrc 0 pulse(0 {vdd} 5n 300p 300p 10n 20n)
rref    refsrc ref 50
vfb     fb     0 pulse(0 {vdd} {5n+125p+dly} 50p 50p 10n 20n)

xbias vdd 0 vdd nbias pbias ncp reif_bias
xpfd  vdd 0 ref fb vdd up upb dn dnb reif_pfd

* pump at sel = 12, out held at mid-rail
xcp  vdd 0 ncp pbias up upb dn dnb vdd 0 0 vdd vdd out reif_cp
vout out 0 dc 0.9

.control
echo "dly_ps  charge_fC  up_ps  dn_ps"
foreach d -60p -30p 0 30p 60p 90p
  alterparam dly = $d
  reset
  tran 5p 66n 0 10p
  let half = 0.5*v(vdd)[0]
  meas tran q   integ i(vout) from=45n to=65n
  meas tran wup trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
  meas tran wdn trig v(dn) val=$&half rise=3 targ v(dn) val=$&half fall=3
  let c1 = q*1e15
  let c2 = wup*1e12
  let c3 = wdn*1e12
  echo "RESULT $d $&c1 $&c2 $&c3"
end
.endc
.end
