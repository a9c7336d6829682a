reif_cp dc bench
* ----------------------------------------------------------------------------
* reif_cp_dc.spice   pump current and mismatch against out voltage
* ----------------------------------------------------------------------------
.include header.spice
.csparam vsupply={vdd}

vdd vdd 0 {vdd}

* bias generators
iunit  vdd ncp 1u
xncp   ncp ncp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipbias pbias 0 10u
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* selects and enable
ven   en   0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0

* out held by one source, split to up-only, down-only and idle pumps
vout   outs 0 dc 0.9 ac 1
vmup   outs outup 0
vmdn   outs outdn 0
vmidle outs outidle 0

xcpup   vdd 0 ncp pbias vdd 0 0 vdd en sel0 sel1 sel2 sel3 outup reif_cp
xcpdn   vdd 0 ncp pbias 0 vdd vdd 0 en sel0 sel1 sel2 sel3 outdn reif_cp
xcpidle vdd 0 ncp pbias 0 vdd 0 vdd en sel0 sel1 sel2 sel3 outidle reif_cp

.control
let hi = vsupply
let vlo = 0.84 - 1e-6
let vhi = 0.97 + 1e-6
let top = floor((hi - 0.4 - 0.3)/0.01 + 0.5)

* sweeps per select code, window 0.84 to 0.97 V, the taps over every corner
foreach code 0 11 15
  let value = $code
  let level0 = hi*(value - 2*floor(value/2))
  let level1 = hi*(floor(value/2) - 2*floor(value/4))
  let level2 = hi*(floor(value/4) - 2*floor(value/8))
  let level3 = hi*floor(value/8)
  alter vsel0 dc = $&level0
  alter vsel1 dc = $&level1
  alter vsel2 dc = $&level2
  alter vsel3 dc = $&level3
  alter ven dc = $&hi
  dc vout 0.3 1.5 0.01
  let vo = v(outs)
  let iup = -i(vmup)
  let idn = i(vmdn)
  let mismatch = 100*(iup - idn)/(0.5*(iup + idn))
  let window = (vo ge vlo) * (vo le vhi)
  let wide = (vo ge 0.6 - 1e-6) * (vo le 1.2 + 1e-6)
  let worst_window = vecmax(abs(mismatch)*window)
  let worst_wide = vecmax(abs(mismatch)*wide)
  echo "code $code"
  print vo[0] vo[10] vo[30] vo[60] vo[90] vo[110] vo[120]
  print iup[0] iup[10] iup[30] iup[60] iup[90] iup[110] iup[120]
  print idn[0] idn[10] idn[30] idn[60] idn[90] idn[110] idn[120]
  print mismatch[10] mismatch[30] mismatch[60] mismatch[90] mismatch[110]
  let at_top = mismatch[top]
  print at_top worst_window worst_wide
end

* idle leakage and output capacitance, code 15
dc vout 0.3 1.5 0.6
let leak_idle = i(vmidle)
echo "idle"
print v(outs) leak_idle
ac lin 1 10meg 10meg
let out_cap = imag(i(vmidle))/(2*pi*1e7)
print out_cap

* leakage with en low, code 15
alter ven dc = 0
dc vout 0.3 1.5 0.6
let leak_up = -i(vmup)
let leak_down = i(vmdn)
echo "en low"
print v(outs) leak_up leak_down
.endc
.end
