reif_osc corner: span end points and centre at one process corner
* ----------------------------------------------------------------------------
* reif_osc_corner.spice   span end points and centre, run per corner
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param frac=0.5 band=16 coarse=1 vr={frac*vdd}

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

* start from a quadrature state
.ic v(a)={vr} v(b)=0 v(c)=0 v(d)={vr}

.control
* The window follows vdd (0.47 to 0.53 of it), so each point runs at the
* corner's own window edge and again at the tt value.
echo "RES coarse band vreg f_MHz I_mA b_deg"
foreach point 1 2 3
  foreach scale 0 1
    if $point = 1
      alterparam coarse = 0
      alterparam band = 31
      let fr = 0.47
      let tstop = 100n
    end
    if $point = 2
      alterparam coarse = 2
      alterparam band = 0
      let fr = 0.53
      let tstop = 30n
    end
    if $point = 3
      alterparam coarse = 1
      alterparam band = 16
      let fr = 0.5
      let tstop = 50n
    end
    if $scale = 0
      let fr = fr*1.8/@vdd[dc]
    end
    alterparam frac = $&fr
    reset
    tran 5p $&tstop
    let tfrom = tstop/2
    let vv = v(vreg)[0]
    let vh = vv/2
    meas tran t1 when v(a)=$&vh rise=1 from=$&tfrom
    meas tran t2 when v(a)=$&vh rise=4 from=$&tfrom
    meas tran tb when v(b)=$&vh rise=1 from=$&t1
    meas tran iv avg i(vreg) from=$&t1 to=$&t2
    let per = (t2-t1)/3
    let fm = 1e-6/per
    let im = -1e3*iv
    let pb = 360*(tb-t1)/per
    let cc = v(coarse0)[0]/v(vdd)[0] + v(coarse1)[0]/v(vdd)[0]
    let bd = v(band0)[0]/v(vdd)[0] + 2*v(band1)[0]/v(vdd)[0] + 4*v(band2)[0]/v(vdd)[0] + 8*v(band3)[0]/v(vdd)[0] + 16*v(band4)[0]/v(vdd)[0]
    echo "RES $&cc $&bd $&vv $&fm $&im $&pb"
  end
end
.endc
.end
