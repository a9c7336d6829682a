reif_cp enable bench
* ----------------------------------------------------------------------------
* reif_cp_enable.spice   current after en rises, charge while disabled
* ----------------------------------------------------------------------------
.include header.spice
.csparam vsupply={vdd}
.options method=trap

vdd vdd 0 {vdd}

* bias from its own block
xbias vdd 0 vdd nbias pbias ncp reif_bias

* enable through 50 Ohm, rising at 1 us
vensrc ensrc 0 pwl(0 0 1u 0 1.0002u {vdd})
ren    ensrc en 50
cen    en    0  10f

* selects
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* up-only and down-only pumps into a held out
vout   outs 0 0.9
vmup   outs outup 0
vmdn   outs outdn 0
xcpup  vdd 0 ncp pbias vdd 0 0 vdd en sel0 sel1 sel2 sel3 outup reif_cp
xcpdn  vdd 0 ncp pbias 0 vdd vdd 0 en sel0 sel1 sel2 sel3 outdn reif_cp

* disabled pump with detector-like pulses through 50 Ohm
* up is 2 ns wide, dn 0.4 ns, every 20 ns, so a leak of either path shows.
vupsrc  upsrc  0 pulse(0 {vdd} 5n 50p 50p 2n 20n)
vupbsrc upbsrc 0 pulse({vdd} 0 5n 50p 50p 2n 20n)
vdnsrc  dnsrc  0 pulse(0 {vdd} 6.6n 50p 50p 0.4n 20n)
vdnbsrc dnbsrc 0 pulse({vdd} 0 6.6n 50p 50p 0.4n 20n)
rup     upsrc  up  50
rupb    upbsrc upb 50
rdn     dnsrc  dn  50
rdnb    dnbsrc dnb 50
vmoff   outs outoff 0
xcpoff  vdd 0 ncp pbias up upb dn dnb 0 sel0 sel1 sel2 sel3 outoff reif_cp

.control
echo "sel  up_ua  dn_ua  up_err20_pct  dn_err20_pct  up_worst_pct  dn_worst_pct  off_charge_fc  one_up_pulse_fc  up_settle_ns  dn_settle_ns"
foreach code 0 6 15
  let value = $code
  let level0 = vsupply*(value - 2*floor(value/2))
  let level1 = vsupply*(floor(value/2) - 2*floor(value/4))
  let level2 = vsupply*(floor(value/4) - 2*floor(value/8))
  let level3 = vsupply*floor(value/8)
  alter vsel0 dc = $&level0
  alter vsel1 dc = $&level1
  alter vsel2 dc = $&level2
  alter vsel3 dc = $&level3
  tran 0.2n 2u 0 1n
  let half = 0.5*v(vdd)[0]
  meas tran ten when v(en)=$&half rise=1
  let t20 = ten + 20n
  let iup = -i(vmup)
  let idn = i(vmdn)
  meas tran upset avg iup from=1.7u to=2u
  meas tran dnset avg idn from=1.7u to=2u
  meas tran up20 find iup at=$&t20
  meas tran dn20 find idn at=$&t20
  let updev = abs(iup - upset)
  let dndev = abs(idn - dnset)
  meas tran upworst max updev from=$&t20 to=2u
  meas tran dnworst max dndev from=$&t20 to=2u
  let uplimit = 0.02*upset
  let dnlimit = 0.02*dnset
  meas tran uplast when updev=$&uplimit cross=last from=$&ten to=2u
  meas tran dnlast when dndev=$&dnlimit cross=last from=$&ten to=2u
  meas tran qoff integ i(vmoff) from=0.2u to=0.99u
  let c1 = upset*1e6
  let c2 = dnset*1e6
  let c3 = 100*(up20 - upset)/upset
  let c4 = 100*(dn20 - dnset)/dnset
  let c5 = 100*upworst/upset
  let c6 = 100*dnworst/dnset
  let c7 = qoff*1e15
  let c8 = upset*2n*1e15
  let c9 = (uplast - ten)*1e9
  let c10 = (dnlast - ten)*1e9
  echo "RESULT $code $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7 $&c8 $&c9 $&c10"
end
.endc
.end
