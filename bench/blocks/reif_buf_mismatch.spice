reif_buf delay mismatch from per-device threshold sensitivity
* ----------------------------------------------------------------------------
* reif_buf_mismatch.spice   delay sigma from threshold offsets
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vsw=0.9 freq=600e6 per={1/freq} edge=200p
.param dnone=0 dpt=0 dpa=0 dpb=0 dnm=0 dno=0 dn1=0 dp1=0 dn2=0 dp2=0 dn3=0 dp3=0

vdd vdd 0 {vdd}

* ring stand-in
va a 0 pulse(0 {vsw} 100p {edge} {edge} {per/2-edge} {per})
vc c 0 pulse(0 {vsw} {100p+per/2} {edge} {edge} {per/2-edge} {per})

* buffer 0 flattened, one gate offset source a device
* Keep the sizes below in step with spice/reif_buf.spice, because this copy
* is the only way to shift one device's threshold.
vpt  0    gpt  {-dpt}
vpa  a    gpa  {-dpa}
vpb  c    gpb  {-dpb}
vnm  m    gnm  {dnm}
vno  m    gno  {dno}
vn1  o    gn1  {dn1}
vp1  o    gp1  {-dp1}
vn2  o1   gn2  {dn2}
vp2  o1   gp2  {-dp2}
vn3  o2   gn3  {dn3}
vp3  o2   gp3  {-dp3}
xpt  s    gpt  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpa  o    gpa  s    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb  m    gpb  s    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnm  m    gnm  0    0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xno  o    gno  0    0   sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1  o1   gn1  0    0   sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp1  o1   gp1  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2  o2   gn2  0    0   sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2  o2   gp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xn3  out0 gn3  0    0   sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xp3  out0 gp3  vdd  vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
xnt  tap0 o2   0    0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptp tap0 o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_s  s   0 0.5f
cw_m  m   0 0.5f
cw_o  o   0 0.5f
cw_o1 o1  0 0.5f
cw_o2 o2  0 1f

* buffer 2 as the real cell
x2 vdd 0 c a out2 tap2 reif_buf
cl0 out0 0 150f
cl2 out2 0 150f
ct0 tap0 0 5f
ct2 tap2 0 5f

.control
* threshold sigma a device, kit matching constants over sqrt(w*l)
let sg_dpt = 5.856e-3/sqrt(2.5*0.15)
let sg_dpa = 5.856e-3/sqrt(3*0.15)
let sg_dpb = 5.856e-3/sqrt(3*0.15)
let sg_dnm = 3.356e-3/sqrt(1.5*0.5)
let sg_dno = 3.356e-3/sqrt(1.5*0.5)
let sg_dn1 = 3.356e-3/sqrt(1.2*0.15)
let sg_dp1 = 5.856e-3/sqrt(2.4*0.15)
let sg_dn2 = 3.356e-3/sqrt(2.5*0.15)
let sg_dp2 = 5.856e-3/sqrt(6*0.15)
let sg_dn3 = 3.356e-3/sqrt(7*0.15)
let sg_dp3 = 5.856e-3/sqrt(22*0.15)
let step = 0.01
let varr = 0
let varf = 0
let tdr0 = 0
let tdf0 = 0

foreach d dnone dpt dpa dpb dnm dno dn1 dp1 dn2 dp2 dn3 dp3
  alterparam $d = 0.01
  reset
  tran 2p 7n 0 2p
  meas tran ra when v(a)=0.45 rise=1 td=5.0n
  meas tran fa when v(a)=0.45 fall=1 td=5.0n
  meas tran ro when v(out0)=0.9 rise=1 td=5.0n
  meas tran fo when v(out0)=0.9 fall=1 td=5.0n
  let tdr = ro - ra
  let tdf = fo - fa
  if tdr0 = 0
    let tdr0 = tdr
    let tdf0 = tdf
    echo "BASE tdr $&tdr tdf $&tdf"
  else
    let cr = (tdr - tdr0)/step*sg_$d
    let cf = (tdf - tdf0)/step*sg_$d
    let varr = varr + cr*cr
    let varf = varf + cf*cf
    echo "DEVICE $d sigma_rise $&cr sigma_fall $&cf"
  end
  alterparam $d = 0
end

let sigr = sqrt(varr)
let sigf = sqrt(varf)
echo "TOTAL sigma_rise $&sigr sigma_fall $&sigf"
.endc
.end
