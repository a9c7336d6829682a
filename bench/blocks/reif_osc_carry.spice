reif_osc carry: bank order at the ends and the top carry, with buffers
* ----------------------------------------------------------------------------
* reif_osc_carry.spice   bank codes 0, 15, 16 and 31 at one vreg
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12

* Coarse 1 at a held 0.9 V is near where the loop locks at N = 12 at tt.
.param vr=0.9 band=0 coarse=1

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

* Five periods from 10 ns agree with two from 18 ns within 0.01% at every
* code (tt), and band 31 near 394 MHz needs the run to 28 ns.
.control
echo "RES band f_hz"
foreach code 0 15 16 31
  alterparam band = $code
  reset
  tran 5p 28n 0 5p
  let half = v(vreg)[0]/2
  meas tran t1 when v(a)=$&half rise=1 from=10n
  meas tran t2 when v(a)=$&half rise=6 from=10n
  let fm = 5/(t2-t1)
  echo "RES $code $&fm"
  destroy all
end
.endc
.end
