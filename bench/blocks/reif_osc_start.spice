reif_osc start: leaving both static states at every coarse code
* ----------------------------------------------------------------------------
* reif_osc_start.spice   start-up from the a=c static states
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vr=0.9 band=16 coarse=1 high=1

vdd  vdd  0 {vdd}
vreg vreg 0 {vr}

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

* static state, a and c together, with 1 mV on a
* An exactly symmetric state leaves only as fast as round-off grows.
.ic v(a)={vr*high+0.001} v(b)={vr*(1-high)} v(c)={vr*high} v(d)={vr*(1-high)}

.control
echo "RES coarse band high a0 b0 c0 d0 start_ns f_MHz b_deg swing_ac"
foreach cc 0 1 2
  foreach bd 0 31
    foreach hi 1 0
      alterparam coarse = $cc
      alterparam band = $bd
      alterparam high = $hi
      reset
      tran 10p 60n
      let ac = v(a)-v(c)
      meas tran tst when ac=0.45 cross=1
      meas tran t1 when v(a)=0.45 rise=1 from=50n
      meas tran t2 when v(a)=0.45 rise=2 from=50n
      meas tran tb when v(b)=0.45 rise=1 from=$&t1
      meas tran acmax max ac from=50n
      let ts = 1e9*tst
      let a0 = v(a)[0]
      let b0 = v(b)[0]
      let c0 = v(c)[0]
      let d0 = v(d)[0]
      let per = t2-t1
      let fm = 1e-6/per
      let pb = 360*(tb-t1)/per
      echo "RES $cc $bd $hi $&a0 $&b0 $&c0 $&d0 $&ts $&fm $&pb $&acmax"
    end
  end
end
.endc
.end
