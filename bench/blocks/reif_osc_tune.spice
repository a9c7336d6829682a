reif_osc tune: frequency, phase and current over coarse, band and vreg
* ----------------------------------------------------------------------------
* reif_osc_tune.spice   ring tuning sweep in one process
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vr=0.9 band=16 coarse=1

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
echo "RES coarse band vreg f_MHz I_mA b_deg c_deg d_deg"
let stop = vector(3)
let stop[0] = 44n
let stop[1] = 30n
let stop[2] = 22n

* corner grid
foreach cc 0 1 2
  foreach bd 0 16 31
    foreach v 0.846 0.9 0.954
      alterparam coarse = $cc
      alterparam band = $bd
      alterparam vr = $v
      reset
      let tstop = stop[$cc]
      tran 5p $&tstop
      let vh = $v/2
      let tfrom = tstop/2
      meas tran t1 when v(a)=$&vh rise=1 from=$&tfrom
      meas tran t2 when v(a)=$&vh rise=4 from=$&tfrom
      meas tran tb when v(b)=$&vh rise=1 from=$&t1
      meas tran tc when v(c)=$&vh rise=1 from=$&t1
      meas tran td when v(d)=$&vh rise=1 from=$&t1
      meas tran iv avg i(vreg) from=$&t1 to=$&t2
      let per = (t2-t1)/3
      let fm = 1e-6/per
      let im = -1e3*iv
      let pb = 360*(tb-t1)/per
      let pc = 360*(tc-t1)/per
      let pd = 360*(td-t1)/per
      echo "RES $cc $bd $v $&fm $&im $&pb $&pc $&pd"
    end
  end
end

* band steps and Kvco at coarse 01
foreach bd 1 2 4 6 7 8 15 17 24 30
  alterparam coarse = 1
  alterparam band = $bd
  alterparam vr = 0.9
  reset
  tran 5p 30n
  meas tran t1 when v(a)=0.45 rise=1 from=15n
  meas tran t2 when v(a)=0.45 rise=4 from=15n
  meas tran iv avg i(vreg) from=$&t1 to=$&t2
  let per = (t2-t1)/3
  let fm = 1e-6/per
  let im = -1e3*iv
  echo "RES 1 $bd 0.9 $&fm $&im"
end
foreach v 0.873 0.927
  alterparam coarse = 1
  alterparam band = 6
  alterparam vr = $v
  reset
  tran 5p 30n
  let vh = $v/2
  meas tran t1 when v(a)=$&vh rise=1 from=15n
  meas tran t2 when v(a)=$&vh rise=4 from=15n
  let per = (t2-t1)/3
  let fm = 1e-6/per
  echo "RES 1 6 $v $&fm"
end
.endc
.end
