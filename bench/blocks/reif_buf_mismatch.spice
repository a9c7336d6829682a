reif_buf delay mismatch from per-device threshold sensitivity
* ----------------------------------------------------------------------------
* reif_buf_mismatch.spice   delay sigma from threshold offsets
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12
.param vr=0.9 band=3 coarse=1
.param dnone=0 dpt=0 dpa=0 dpb=0 dnm=0 dno=0 dn1=0 dp1=0 dn2=0 dp2=0 dn3=0 dp3=0 dn4=0 dp4=0

vdd  vdd  0 {vdd}
vreg vreg 0 {vr}

* ring near 600 MHz
* The buffer's edge timing depends on the ring's own slope, so the ring
* drives the buffers here rather than a pulse stand-in.
vb0 band0   0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 band1   0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 band2   0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 band3   0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 band4   0 {vdd*(floor(band/16)-2*floor(band/32))}
vc0 coarse0 0 {vdd*min(coarse,1)}
vc1 coarse1 0 {vdd*max(coarse-1,0)}
xosc vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* buffer 0 flattened, one gate offset source a device
* Keep the sizes below in step with spice/reif_buf.spice, because this copy
* is the only way to shift one device's threshold.
vpt  0    gpt  {-dpt}
vpa  c    gpa  {-dpa}
vpb  a    gpb  {-dpb}
vnm  m    gnm  {dnm}
vno  m    gno  {dno}
vn1  o    gn1  {dn1}
vp1  o    gp1  {-dp1}
vn2  o1   gn2  {dn2}
vp2  o1   gp2  {-dp2}
vn3  o2   gn3  {dn3}
vp3  o2   gp3  {-dp3}
vn4  o3   gn4  {dn4}
vp4  o3   gp4  {-dp4}
xpt  s    gpt  vdd  vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xpa  o    gpa  s    vdd sky130_fd_pr__pfet_01v8 w=18  l=0.3  nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16
xpb  m    gpb  s    vdd sky130_fd_pr__pfet_01v8 w=18  l=0.3  nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16
xnm  m    gnm  0    0   sky130_fd_pr__nfet_01v8 w=8   l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58
xno  o    gno  0    0   sky130_fd_pr__nfet_01v8 w=8   l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58
xn1  o1   gn1  0    0   sky130_fd_pr__nfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58
xp1  o1   gp1  vdd  vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58
xn2  o2   gn2  0    0   sky130_fd_pr__nfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58
xp2  o2   gp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
xn3  o3   gn3  0    0   sky130_fd_pr__nfet_01v8 w=7   l=0.15 nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16
xp3  o3   gp3  vdd  vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16
xn4  out0 gn4  0    0   sky130_fd_pr__nfet_01v8 w=7   l=0.15 nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16
xp4  out0 gp4  vdd  vdd sky130_fd_pr__pfet_01v8 w=22  l=0.15 nf=4 ad=3.19  as=4.785 pd=23.16 ps=34.74
xnt  tap0 o3   0    0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptp tap0 o3   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_s  s   0 1f
cw_m  m   0 0.5f
cw_o  o   0 0.5f
cw_o1 o1  0 0.5f
cw_o2 o2  0 1f
cw_o3 o3  0 1f

* buffers 1 to 3 as the real cell
xbuf1 vdd vreg 0 b d out1 tap1 reif_buf
xbuf2 vdd vreg 0 c a out2 tap2 reif_buf
xbuf3 vdd vreg 0 d b out3 tap3 reif_buf
cl0 out0 0 150f
cl1 out1 0 150f
cl2 out2 0 150f
cl3 out3 0 150f
ct0 tap0 0 6.6f
ct1 tap1 0 6.6f
ct2 tap2 0 6.6f
ct3 tap3 0 6.6f

* a millivolt on b keeps the ring off its static state
.ic v(a)={vr} v(c)=0 v(b)={vr/2+1m} v(d)={vr/2}

.control
* threshold sigma a device, kit matching constants over sqrt(w*l)
let sg_dpt = 5.856e-3/sqrt(16*0.15)
let sg_dpa = 5.856e-3/sqrt(18*0.3)
let sg_dpb = 5.856e-3/sqrt(18*0.3)
let sg_dnm = 3.356e-3/sqrt(8*1)
let sg_dno = 3.356e-3/sqrt(8*1)
let sg_dn1 = 3.356e-3/sqrt(4*0.15)
let sg_dp1 = 5.856e-3/sqrt(8*0.15)
let sg_dn2 = 3.356e-3/sqrt(4*0.15)
let sg_dp2 = 5.856e-3/sqrt(10*0.15)
let sg_dn3 = 3.356e-3/sqrt(7*0.15)
let sg_dp3 = 5.856e-3/sqrt(16*0.15)
let sg_dn4 = 3.356e-3/sqrt(7*0.15)
let sg_dp4 = 5.856e-3/sqrt(22*0.15)
let step = 0.01
let varr = 0
let tdr0 = 0

* delay from the rising crossing of a over c to out0 at mid-rail, mean of five
foreach d dnone dpt dpa dpb dnm dno dn1 dp1 dn2 dp2 dn3 dp3 dn4 dp4
  alterparam $d = 0.01
  reset
  tran 2p 20n 0 2p
  meas tran tx1 when v(a)=v(c) rise=1 td=10n
  meas tran tx5 when v(a)=v(c) rise=5 td=10n
  meas tran to1 when v(out0)=0.9 rise=1 td=tx1
  meas tran to2 when v(out0)=0.9 rise=2 td=tx1
  meas tran to3 when v(out0)=0.9 rise=3 td=tx1
  meas tran to4 when v(out0)=0.9 rise=4 td=tx1
  meas tran to5 when v(out0)=0.9 rise=5 td=tx1
  let per = (tx5 - tx1)/4
  let tdr = (to1 + to2 + to3 + to4 + to5)/5 - tx1 - 2*per
  if tdr0 = 0
    let tdr0 = tdr
    let fmhz = 1e-6/per
    meas tran ivdd avg i(vdd) from=tx1 to=tx5
    let pw = -ivdd*v(vdd)[0]*1e3
    echo "BASE tdr $&tdr f_MHz $&fmhz buffers_mW $&pw"
  else
    let cr = (tdr - tdr0)/step*sg_$d
    let varr = varr + cr*cr
    echo "DEVICE $d sigma_rise $&cr"
  end
  alterparam $d = 0
end

let sigr = sqrt(varr)
echo "TOTAL sigma_rise $&sigr"
.endc
.end
