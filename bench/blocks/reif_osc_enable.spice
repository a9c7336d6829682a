reif_osc enable: start from the regulator's enable with every ring net at 0 V
* ----------------------------------------------------------------------------
* reif_osc_enable.spice   ring start from the regulator's enable
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12
.param coarse=0 band=31 vset=0.85

* supplies and controls
vdd      vdd      0 {vdd}
vbias_en bias_en  0 {vdd}
vldo_en  ldo_en   0 pwl(0 0 5n 0 5.2n {vdd})
vpre0    pre0     0 0
vpre1    pre1     0 0
vrstb    div_rstb 0 {vdd}
vn0      n0       0 0
vn1      n1       0 0
vn2      n2       0 {vdd}
vn3      n3       0 {vdd}
vc0      coarse0  0 {vdd*(coarse-2*floor(coarse/2))}
vc1      coarse1  0 {vdd*floor(coarse/2)}
vb0      band0    0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1      band1    0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2      band2    0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3      band3    0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4      band4    0 {vdd*(floor(band/16)-2*floor(band/32))}

* filter node held through a source resistance and C1
vhold    held     0 {vset}
rhold    held     vctrl 1k
chold    vctrl    0 50p

* bias, window, regulator, ring
xbias    vdd 0 bias_en nbias pbias ncp reif_bias
xwindow  vdd 0 nbias vctrl pre0 pre1 hi lo reif_window
xldo     vdd 0 nbias ldo_en vctrl vreg reif_ldo
xosc     vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* buffers, divider on tap 0, tap dummies
xbuf0    vdd vreg 0 a c out0 tap0 reif_buf
xbuf1    vdd vreg 0 b d out1 tap1 reif_buf
xbuf2    vdd vreg 0 c a out2 tap2 reif_buf
xbuf3    vdd vreg 0 d b out3 tap3 reif_buf
xdiv     vdd 0 tap0 n0 n1 n2 n3 div_rstb divout reif_div
xtapn1   0   tap1 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp1   vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn2   0   tap2 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp2   vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtapn3   0   tap3 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtapp3   vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_tap0  tap0     0 5f
cw_tap1  tap1     0 5f
cw_tap2  tap2     0 5f
cw_tap3  tap3     0 5f
cw_vreg  vreg     0 30f
cw_div   divout   0 10f
cdivload divout   0 10f
cload0   out0     0 150f
cload1   out1     0 150f
cload2   out2     0 150f
cload3   out3     0 150f

* ring nets exactly at 0 V
* No net gets a kick, so the ring can leave its symmetric state only by the
* asymmetry that reif_osc itself holds.
.ic v(a)=0 v(b)=0 v(c)=0 v(d)=0

.control
set num_threads=1
echo "RES coarse band vlo vreg quadrature_ns b_deg f_MHz swing_a"

* window bottom, as the vco bench's start cases hold vctrl
* The filter node is set by alterparam, because reset reloads the circuit and
* would drop an alter.
op
let vlo = v(xwindow.vlo)
set vlotext = "$&vlo"
destroy all
let vlo = $vlotext
alterparam vset = $vlotext

* A period counts as quadrature when b lags a by 85 to 95 degrees and the
* period is within 2% of the settled one. The start is the first edge of a
* after the enable from which every period up to 205 ns counts. A failed
* meas keeps its old value, so ta is set past the end before each one.
foreach code 0 1 3
  alterparam coarse = $code
  reset
  tran 10p 250n 0 40p
  meas tran vfinal avg v(vreg) from=200n to=250n
  let half = vfinal/2
  meas tran tlast when v(a)=$&half rise=1 from=210n
  meas tran tnext when v(a)=$&half rise=2 from=210n
  meas tran tb when v(b)=$&half rise=1 from=$&tlast
  meas tran alow min v(a) from=210n
  meas tran ahigh max v(a) from=210n
  let settled = tnext - tlast
  let fm = 1e-6/settled
  let phase = 360*(tb - tlast)/settled
  let swing = (ahigh - alow)/vfinal

  let quadrature = -1
  let k = 1
  while k < 200
    let knext = k + 1
    let ta = 1
    meas tran ta when v(a)=$&half rise=$&k from=5n
    if ta > 205n
      break
    end
    meas tran tn when v(a)=$&half rise=$&knext from=5n
    meas tran tbk when v(b)=$&half rise=1 from=$&ta
    let lag = 360*(tbk - ta)/(tn - ta)
    if abs(lag - 90) < 5 & abs((tn - ta)/settled - 1) < 0.02
      if quadrature < 0
        let quadrature = ta
      end
    else
      let quadrature = -1
    end
    let k = k + 1
  end
  if quadrature < 0
    echo "RES $code 31 $&vlo $&vfinal none"
  else
    let start = 1e9*(quadrature - 5n)
    echo "RES $code 31 $&vlo $&vfinal $&start $&phase $&fm $&swing"
  end
  destroy all
end
.endc
.end
