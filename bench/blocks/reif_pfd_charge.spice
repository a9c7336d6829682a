reif_pfd and reif_cp net charge at zero phase error
* ----------------------------------------------------------------------------
* reif_pfd_charge.spice   static charge per cycle, detector into pump
* ----------------------------------------------------------------------------
.include header.spice
.csparam vsupply={vdd}
.param pw=330p
.options method=trap

vdd vdd 0 {vdd}
xbias vdd 0 vdd nbias pbias ncp reif_bias

* reference 300 ps edges and feedback 50 ps edges, both through 50 Ohm, with
* their vdd/2 points coincident
vrefsrc refsrc 0 pulse(0 {vdd} 5n 300p 300p 10n 20n)
rref    refsrc ref 50
vfbsrc  fbsrc  0 pulse(0 {vdd} 5.125n 50p 50p 10n 20n)
rfb     fbsrc  fb  50
cfb     fb     0   10f

* sel 6
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vsel3 sel3 0 0

* detector into pump, out held at the preset point
xpfd vdd 0 ref fb vdd up upb dn dnb reif_pfd
xcp  vdd 0 ncp pbias up upb dn dnb vdd sel0 sel1 sel2 sel3 out reif_cp
vout out 0 0.9

* the same pump driven by equal up and dn pulses of width pw through 50 Ohm
vuisrc  uisrc  0 pulse(0 {vdd} 5.2n 40p 40p {pw-40p} 20n)
vubisrc ubisrc 0 pulse({vdd} 0 5.2n 40p 40p {pw-40p} 20n)
rui     uisrc  ui  50
rubi    ubisrc ubi 50
xcpi vdd 0 ncp pbias ui ubi ui ubi vdd sel0 sel1 sel2 sel3 outi reif_cp
vouti outi 0 0.9

* up-only and down-only pumps for the current
xcpu vdd 0 ncp pbias vdd 0 0 vdd vdd sel0 sel1 sel2 sel3 outu reif_cp
voutu outu 0 0.9
xcpd vdd 0 ncp pbias 0 vdd vdd 0 vdd sel0 sel1 sel2 sel3 outd reif_cp
voutd outd 0 0.9

* Charges are counted over five reference cycles after three, and positive
* charge raises vctrl. The loop settles where its phase error cancels the
* charge, so offset_ps = -charge/icp, with feedback late taken as positive.
.control
let half = vsupply/2
tran 1p 70n 0 5p
meas tran upw trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dnw trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let width = (upw + dnw)/2
alterparam pw = $&width
reset
tran 1p 162n 0 5p
meas tran q   integ i(vout)  from=60n to=160n
meas tran qi  integ i(vouti) from=60n to=160n
meas tran iup avg i(voutu) from=60n to=160n
meas tran idn avg i(voutd) from=60n to=160n
meas tran upw2 trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
meas tran dnw2 trig v(dn) val=$&half rise=4 targ v(dn) val=$&half fall=4
let icp = (iup - idn)/2
let charge_fc = q/5*1e15
let pump_fc = qi/5*1e15
let detector_fc = icp*(upw2 - dnw2)*1e15
let offset_ps = -charge_fc*1e-15/icp*1e12
let icp_ua = icp*1e6
let up_ps = upw2*1e12
let dn_ps = dnw2*1e12
echo "icp_ua  up_ps  dn_ps  charge_fc  pump_fc  detector_fc  offset_ps"
echo "RESULT $&icp_ua $&up_ps $&dn_ps $&charge_fc $&pump_fc $&detector_fc $&offset_ps"
.endc
.end
