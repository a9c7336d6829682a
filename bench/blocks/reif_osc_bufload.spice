reif_osc bufload: ring frequency and phase with the four phase buffers as load
* ----------------------------------------------------------------------------
* reif_osc_bufload.spice   ring driving the real phase buffers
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

* phase buffers and their loads
xbuf0 vdd vreg 0 a c out0 tap0 reif_buf
xbuf1 vdd vreg 0 b d out1 tap1 reif_buf
xbuf2 vdd vreg 0 c a out2 tap2 reif_buf
xbuf3 vdd vreg 0 d b out3 tap3 reif_buf
cl0 out0 0 150f
cl1 out1 0 150f
cl2 out2 0 150f
cl3 out3 0 150f
ct0 tap0 0 5f
ct1 tap1 0 5f
ct2 tap2 0 5f
ct3 tap3 0 5f

* route from ring to buffers
cw_a  a 0 10f
cw_b  b 0 10f
cw_c  c 0 10f
cw_d  d 0 10f

* start from a quadrature state
.ic v(a)={vr} v(b)=0 v(c)=0 v(d)={vr}

.control
echo "RES coarse band vreg f_MHz I_mA b_deg out1_deg"
foreach bd 16 6
  alterparam band = $bd
  reset
  tran 5p 30n
  let vh = v(vreg)[0]/2
  meas tran t1 when v(a)=$&vh rise=1 from=15n
  meas tran t2 when v(a)=$&vh rise=4 from=15n
  meas tran tb when v(b)=$&vh rise=1 from=$&t1
  meas tran iv avg i(vreg) from=$&t1 to=$&t2
  meas tran to0 when v(out0)=0.9 rise=1 from=$&t1
  meas tran to1 when v(out1)=0.9 rise=1 from=$&to0
  let per = (t2-t1)/3
  let fm = 1e-6/per
  let im = -1e3*iv
  let pb = 360*(tb-t1)/per
  let po = 360*(to1-to0)/per
  echo "RES 1 $bd 0.9 $&fm $&im $&pb $&po"
end
.endc
.end
