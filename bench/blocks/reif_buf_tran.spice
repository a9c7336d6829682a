reif_buf transient: delay, edges, duty, current, input load
* ----------------------------------------------------------------------------
* reif_buf_tran.spice   buffer pair on ideal ring nets
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vsw=0.9 freq=600e6 per={1/freq} edge=200p dvdd=0

vdd  vdd  0 {vdd+dvdd}
vreg vreg 0 {vsw}                                          $ the ring's rail, at the nets' swing

* ring stand-in
va a 0 pulse(0 {vsw} 100p {edge} {edge} {per/2-edge} {per})
vc c 0 pulse(0 {vsw} {100p+per/2} {edge} {edge} {per/2-edge} {per})

* buffers 0 and 2 share the nets
x0 vdd vreg 0 a c out0 tap0 reif_buf
x2 vdd vreg 0 c a out2 tap2 reif_buf
cl0 out0 0 150f
cl2 out2 0 150f
ct0 tap0 0 5f
ct2 tap2 0 5f

.control
* held across plots, so made before the first run
let tdhi = -1
let tdlo = -1

foreach swing 0.90 0.80 0.95
  foreach f 600e6 400e6
    alterparam vsw = $swing
    alterparam freq = $f
    reset
    let per = 1/$f
    let tstop = 6*per
    let tm = 3*per
    let vhalf = $swing/2
    tran 2p $&tstop 0 2p
    let vsup = v(vdd)[0]
    let tfall = tm + per/4
    let vmid = vsup/2
    let v10 = 0.1*vsup
    let v90 = 0.9*vsup
    meas tran tdr trig v(a) val=$&vhalf rise=1 td=$&tm targ v(out0) val=$&vmid rise=1 td=$&tm
    * Falling edges are found after the edge that starts them, because at ss
    * the fall delay passes the next rising edge of out0.
    meas tran tafall when v(a)=$&vhalf fall=1 td=$&tm
    meas tran tofall when v(out0)=$&vmid fall=1 td=tafall
    let tdf = tofall - tafall
    meas tran tr trig v(out0) val=$&v10 rise=1 td=$&tm targ v(out0) val=$&v90 rise=1 td=$&tm
    meas tran tf trig v(out0) val=$&v90 fall=1 td=$&tfall targ v(out0) val=$&v10 fall=1 td=$&tfall
    meas tran torise when v(out0)=$&vmid rise=1 td=$&tm
    meas tran toend when v(out0)=$&vmid fall=1 td=torise
    let thigh = toend - torise
    meas tran t02 trig v(out0) val=$&vmid rise=1 td=$&tm targ v(out2) val=$&vmid rise=1 td=$&tm
    meas tran tdtap trig v(a) val=$&vhalf rise=1 td=$&tm targ v(tap0) val=$&vmid rise=1 td=$&tm
    meas tran trtap trig v(tap0) val=$&v10 rise=1 td=$&tm targ v(tap0) val=$&v90 rise=1 td=$&tm
    let t1 = tm + 2*per
    meas tran iavg avg i(vdd) from=$&tm to=$&t1
    meas tran ireg avg i(vreg) from=$&tm to=$&t1
    let tq0 = tm + 100p
    let tq1 = tq0 + per/2
    meas tran qa integ i(va) from=$&tq0 to=$&tq1
    let duty = thigh/per
    let spacing = t02/per
    * The regulator draws vreg's current from vdd, so it counts at vdd.
    let pwr4 = -2*(iavg + ireg)*vsup*1e3
    let ireg4 = -2*ireg*1e3
    let cin = -qa/(2*$swing)
    echo "CASE swing $swing f $f"
    print tdr tdf tr tf duty spacing tdtap trtap pwr4 ireg4 cin
  end
end

* delay against vdd with vreg and the nets held
* The delay is taken to half the stepped vdd, where logic on vdd switches.
alterparam vsw = 0.90
alterparam freq = 600e6
let per = 1/600e6
let tm = 3*per
let tstop = 6*per
foreach step 0.09 -0.09
  alterparam dvdd = $step
  reset
  tran 2p $&tstop 0 2p
  let vmid = v(vdd)[0]/2
  let tdv = -1
  meas tran tdv trig v(a) val=0.45 rise=1 td=$&tm targ v(out0) val=$&vmid rise=1 td=$&tm
  if $step > 0
    let tdhi = tdv
  else
    let tdlo = tdv
  end
end
echo "CASE vdd step +-90 mV, swing 0.90, f 600e6"
if tdhi < 0 | tdlo < 0
  echo "ERROR delay against vdd: an edge was not found"
else
  let dtd_dvdd = (tdhi - tdlo)/0.18*1e12*1e-3
  print tdhi tdlo dtd_dvdd
end
.endc
.end
