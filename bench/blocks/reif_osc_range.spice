reif_osc range: fastest and slowest codes against vreg, with buffers
* ----------------------------------------------------------------------------
* reif_osc_range.spice   range end codes against vreg
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12
.param vr=0.9 band=2 coarse=3

vdd  vdd  0 {vdd}
vreg vreg 0 {vr}

* band and coarse codes
vb0 band0   0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1   0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2   0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3   0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4   0 {vdd*(floor(band/16)-2*floor(band/32))}
vc0 coarse0 0 {vdd*(coarse-2*floor(coarse/2))}
vc1 coarse1 0 {vdd*floor(coarse/2)}

xosc vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* buffers as the vco bench loads them
xbuf0 vdd vreg 0 a c out0 tap0 reif_buf
xbuf1 vdd vreg 0 b d out1 tap1 reif_buf
xbuf2 vdd vreg 0 c a out2 tap2 reif_buf
xbuf3 vdd vreg 0 d b out3 tap3 reif_buf
cload0 out0 0 150f
cload1 out1 0 150f
cload2 out2 0 150f
cload3 out3 0 150f

* tap loads
* Tap 0 gets the same dummy gate as the others in place of the divider.
xtapn0 0   tap0 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp0 vdd tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn1 0   tap1 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp1 vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn2 0   tap2 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp2 vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn3 0   tap3 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp3 vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap0 tap0 0 5f
cw_tap1 tap1 0 5f
cw_tap2 tap2 0 5f
cw_tap3 tap3 0 5f

* start from a quadrature state
.ic v(a)={vr} v(b)={vr/2} v(c)=0 v(d)={vr/2}

.control
set num_threads=1
echo "RES coarse band vreg f_MHz ivreg_mA"

* Each code runs over its own vreg span, coarse 3 at the top of the window
* and coarse 0 band 31 at the bottom. The slow code gets 80 ns so that five
* periods fit after the settle at ss and -40 C, where it runs near 110 MHz.
foreach code 3-2 3-0 0-31
  if $code = 3-2
    alterparam coarse = 3
    alterparam band = 2
    let levels = vector(6)*0.02 + 0.90
    let tstop = 30n
  end
  if $code = 3-0
    alterparam coarse = 3
    alterparam band = 0
    let levels = vector(6)*0.02 + 0.90
    let tstop = 30n
  end
  if $code = 0-31
    alterparam coarse = 0
    alterparam band = 31
    let levels = vector(8)*0.01 + 0.83
    let tstop = 80n
  end
  let k = 0
  while k < length(levels)
    let level = levels[k]
    alterparam vr = $&level
    reset
    tran 5p $&tstop 0 5p
    let half = level/2
    meas tran t1 when v(a)=$&half rise=2 from=12n
    meas tran t2 when v(a)=$&half rise=6 from=12n
    meas tran iv avg i(vreg) from=$&t1 to=$&t2
    let fm = 4e-6/(t2-t1)
    let im = -1e3*iv
    let cc = v(coarse0)[0]/v(vdd)[0] + 2*v(coarse1)[0]/v(vdd)[0]
    let bd = v(band0)[0]/v(vdd)[0] + 2*v(band1)[0]/v(vdd)[0] + 4*v(band2)[0]/v(vdd)[0] + 8*v(band3)[0]/v(vdd)[0] + 16*v(band4)[0]/v(vdd)[0]
    echo "RES $&cc $&bd $&level $&fm $&im"
    destroy all
    let k = k + 1
  end
end
.endc
.end
