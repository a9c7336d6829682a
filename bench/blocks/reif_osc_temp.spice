reif_osc temp: frequency drift and loop tuning range over temperature
* ----------------------------------------------------------------------------
* reif_osc_temp.spice   ring frequency at -40, 27 and 125 C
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
echo "RES temp band vreg f_MHz I_mA"
foreach t -40 27 125
  foreach point 1 2 3
    if $point = 1
      alterparam band = 16
      alterparam vr = 0.9
      let bd = 16
    end
    if $point = 2
      alterparam band = 0
      alterparam vr = 0.954
      let bd = 0
    end
    if $point = 3
      alterparam band = 31
      alterparam vr = 0.846
      let bd = 31
    end
    reset
    option temp = $t
    tran 5p 30n
    let vh = v(vreg)[0]/2
    meas tran t1 when v(a)=$&vh rise=1 from=15n
    meas tran t2 when v(a)=$&vh rise=4 from=15n
    meas tran iv avg i(vreg) from=$&t1 to=$&t2
    let per = (t2-t1)/3
    let fm = 1e-6/per
    let im = -1e3*iv
    let vv = v(vreg)[0]
    echo "RES $t $&bd $&vv $&fm $&im"
  end
end
.endc
.end
