reif_pfd release from reset
* ----------------------------------------------------------------------------
* reif_pfd_release.spice   first compare after rstb, stale pulse check
* ----------------------------------------------------------------------------
.include header.spice
.csparam vsupply={vdd}
.param trel=71n held=0
.options method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* reference running from 10 ns, 300 ps edges through 50 Ohm
vrefsrc refsrc 0 pulse(0 {vdd} 10n 300p 300p 10n 20n)
rref    refsrc ref 50

* feedback held low until its first edge at 90 ns, coincident with the reference
vfbsrc fbsrc 0 pulse(0 {vdd} 90.125n 50p 50p 10n 20n)
rfb    fbsrc  fb  50
cfb    fb     0   10f

* rstb from the logic, low until trel; held=1 keeps it high throughout
vrstsrc rstsrc 0 pwl(0 {vdd*held} {trel} {vdd*held} {trel+100p} {vdd})
rrst    rstsrc rstb 50
crst    rstb   0    10f

xpfd vdd vss ref fb rstb up upb dn dnb reif_pfd

* switch gate loads
cup  up  0 5f
cupb upb 0 5f
cdn  dn  0 5f
cdnb dnb 0 5f

* Pulse areas of up and dn over vdd give their widths. The first window holds
* everything from the first reference edge to just after the first compare at
* 90 ns, the second holds the normal compare at 110 ns.
.control
echo "case  release_ns  held_up_max  held_dn_max  first_up_ps  first_dn_ps  normal_up_ps  normal_dn_ps"
foreach case 1 2 3
  if $case = 1
    alterparam trel = 71n
    alterparam held = 0
  end
  if $case = 2
    alterparam trel = 81n
    alterparam held = 0
  end
  if $case = 3
    alterparam trel = 71n
    alterparam held = 1
  end
  unlet upheld dnheld upfirst dnfirst upnormal dnnormal trelease
  reset
  tran 5p 125n 0 20p
  let upn = v(up)/vsupply
  let dnn = v(dn)/vsupply
  let stop = 70n
  meas tran upheld max upn from=5n to=$&stop
  meas tran dnheld max dnn from=5n to=$&stop
  meas tran upfirst integ upn from=5n to=100n
  meas tran dnfirst integ dnn from=5n to=100n
  meas tran upnormal integ upn from=105n to=120n
  meas tran dnnormal integ dnn from=105n to=120n
  let c0 = 0
  if $case < 3
    let halfsupply = vsupply/2
    meas tran trelease when v(rstb)=$&halfsupply rise=1
    let c0 = trelease*1e9
  end
  let c1 = upfirst*1e12
  let c2 = dnfirst*1e12
  let c3 = upnormal*1e12
  let c4 = dnnormal*1e12
  echo "RESULT $case $&c0 $&upheld $&dnheld $&c1 $&c2 $&c3 $&c4"
end
.endc
.end
