reif_osc step: ring frequency against a supply step, split by path
* ----------------------------------------------------------------------------
* reif_osc_step.spice   supply step split into regulator and buffer paths
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12
.param vset=0.9603 vr=0.95 coarse=3 band=2
.param step=0 sldo=1 sbuf=1 scode=1 hold=0

* supplies
* Each path takes its own copy of vdd, so the step reaches only the paths
* whose switch is set. With hold set, vreg is pinned to vr through 1 mOhm
* and the regulator's own output no longer counts.
vldo  vddl  0    pwl(0 {vdd} 40n {vdd} 41n {vdd+sldo*step})
vbuf  vddb  0    pwl(0 {vdd} 40n {vdd} 41n {vdd+sbuf*step})
vpin  pin   0    {vr}
rpin  pin   vreg {hold > 0.5 ? 1m : 1T}

* codes at the stepped logic level
.param clo={vdd} chi={vdd+scode*step}
vb0   band0   0  pwl(0 {clo*(floor(band/1)-2*floor(band/2))}   40n {clo*(floor(band/1)-2*floor(band/2))}   41n {chi*(floor(band/1)-2*floor(band/2))})
vb1   band1   0  pwl(0 {clo*(floor(band/2)-2*floor(band/4))}   40n {clo*(floor(band/2)-2*floor(band/4))}   41n {chi*(floor(band/2)-2*floor(band/4))})
vb2   band2   0  pwl(0 {clo*(floor(band/4)-2*floor(band/8))}   40n {clo*(floor(band/4)-2*floor(band/8))}   41n {chi*(floor(band/4)-2*floor(band/8))})
vb3   band3   0  pwl(0 {clo*(floor(band/8)-2*floor(band/16))}  40n {clo*(floor(band/8)-2*floor(band/16))}  41n {chi*(floor(band/8)-2*floor(band/16))})
vb4   band4   0  pwl(0 {clo*(floor(band/16)-2*floor(band/32))} 40n {clo*(floor(band/16)-2*floor(band/32))} 41n {chi*(floor(band/16)-2*floor(band/32))})
vc0   coarse0 0  pwl(0 {clo*(coarse-2*floor(coarse/2))}        40n {clo*(coarse-2*floor(coarse/2))}        41n {chi*(coarse-2*floor(coarse/2))})
vc1   coarse1 0  pwl(0 {clo*floor(coarse/2)}                   40n {clo*floor(coarse/2)}                   41n {chi*floor(coarse/2)})

* filter node held through a source resistance and C1
vhold held  0     {vset}
rhold held  vctrl 1k
chold vctrl 0     50p

* bias, window, regulator, ring
xbias   vddl 0 vddl nbias pbias ncp reif_bias
xwindow vddl 0 nbias vctrl 0 0 hi lo reif_window
xldo    vddl 0 nbias vddl vctrl vreg reif_ldo
xosc    vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* buffers, divider on tap 0
xbuf0 vddb vreg 0 a c out0 tap0 reif_buf
xbuf1 vddb vreg 0 b d out1 tap1 reif_buf
xbuf2 vddb vreg 0 c a out2 tap2 reif_buf
xbuf3 vddb vreg 0 d b out3 tap3 reif_buf
xdiv  vddb 0 tap0 0 0 vddb vddb vddb divout reif_div

* loads
cl0   out0   0 150f
cl1   out1   0 150f
cl2   out2   0 150f
cl3   out3   0 150f
ct1   tap1   0 6.6f
ct2   tap2   0 6.6f
ct3   tap3   0 6.6f
cw_t0 tap0   0 5f
cw_vr vreg   0 30f
cdiv  divout 0 20f

* ring state at the operating point
.ic v(a)={vset} v(b)={vset/2} v(c)=0 v(d)={vset/2}

.control
* Cases: 1 every path stepped, 2 vreg held, 3 vreg held and only the code
* levels stepped, 4 only the regulator, bias and window stepped. Case 1 runs
* first and its vreg before the step sets vr for the held cases. The default
* vctrl and code are the vco bench's step point at ss and -40 C. Frequency
* comes from four periods of a over c before the step and at the run's end.
*
* Frequency change in % for +90 and -90 mV at ss_cold, vreg change in mV
*   case          schematic ring     extracted ring     vreg
*   1 all         -1.11   +1.26      -0.69   +0.89      +0.61  -0.84
*   2 vreg held   -1.38   +1.67      -0.96   +1.28       0      0
*   3 codes only  +0.05   +0.06      +0.03   +0.03       0      0
*   4 regulator   +0.36   -0.35      +0.33   -0.36      +0.65  -0.85
* Schematic from bench/blockrun at ss_cold. Extracted from the same deck on
* the vco bench's cells (extracted reif_osc) at ss, 1.71 V, -40 C. The buffers
* carry the step, and the regulator's own change partly offsets it.
echo "RES case step_mV vreg0_V dvreg_mV f0_MHz f1_MHz change_pct"
let vr0 = 0
foreach c 1 2 3 4
  if $c = 1
    alterparam hold = 0
  end
  if $c = 2
    alterparam hold = 1
  end
  if $c = 3
    alterparam sbuf = 0
  end
  if $c = 4
    alterparam hold = 0
    alterparam scode = 0
  end
  foreach s 0.09 -0.09
    alterparam step = $s
    reset
    tran 10p 124n 0 20p
    meas tran tb1 when v(a)=v(c) rise=1 td=30n
    meas tran tb5 when v(a)=v(c) rise=5 td=30n
    meas tran ta1 when v(a)=v(c) rise=1 td=112n
    meas tran ta5 when v(a)=v(c) rise=5 td=112n
    meas tran vrb avg v(vreg) from=30n to=40n
    meas tran vra avg v(vreg) from=112n to=122n
    let f0 = 4e-6/(tb5 - tb1)
    let f1 = 4e-6/(ta5 - ta1)
    let change = 100*(f1 - f0)/f0
    let dvr = 1e3*(vra - vrb)
    let mv = 1e3*$s
    if vr0 = 0
      let vr0 = vrb
      alterparam vr = $&vr0
    end
    echo "RES $c $&mv $&vrb $&dvr $&f0 $&f1 $&change"
  end
end
.endc
.end
