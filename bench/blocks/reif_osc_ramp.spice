reif_osc ramp: start-up from a vreg ramp with no initial condition
* ----------------------------------------------------------------------------
* reif_osc_ramp.spice   start-up on a 100 ns vreg ramp
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vr=0.9 band=16 coarse=1

vdd  vdd  0 {vdd}
vreg vreg 0 pwl(0 0 100n {vr})

* band and coarse codes
vb0 band0   0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1   0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2   0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3   0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4   0 {vdd*(floor(band/16)-2*floor(band/32))}
vc0 coarse0 0 {vdd*min(coarse,1)}
vc1 coarse1 0 {vdd*max(coarse-1,0)}

xosc vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* two buffer inputs and their route on each net
cin_a a 0 8f
cin_b b 0 8f
cin_c c 0 8f
cin_d d 0 8f
cw_a  a 0 10f
cw_b  b 0 10f
cw_c  c 0 10f
cw_d  d 0 10f

.control
echo "RES coarse band start_ns vreg_at_start f_MHz b_deg swing_ac"
foreach cc 0 1 2
  foreach bd 0 31
    alterparam coarse = $cc
    alterparam band = $bd
    reset
    tran 10p 200n
    let ac = v(a)-v(c)
    let acabs = abs(ac)
    meas tran tst when acabs=0.3 rise=1
    meas tran t1 when v(a)=0.45 rise=1 from=180n
    meas tran t2 when v(a)=0.45 rise=2 from=180n
    meas tran tb when v(b)=0.45 rise=1 from=$&t1
    meas tran acmax max ac from=180n
    let ts = 1e9*tst
    let vs = 0.9*tst/100n
    if vs > 0.9
      let vs = 0.9
    end
    let per = t2-t1
    let fm = 1e-6/per
    let pb = 360*(tb-t1)/per
    echo "RES $cc $bd $&ts $&vs $&fm $&pb $&acmax"
  end
end
.endc
.end
