reif_buf transient: delay, edges, duty, current, input load
* ----------------------------------------------------------------------------
* reif_buf_tran.spice   buffer pair on ideal ring nets
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap
.param vsw=0.9 freq=600e6 per={1/freq} edge=200p

vdd  vdd  0 {vdd}
vreg vreg 0 {vsw}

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
    meas tran tdf trig v(a) val=$&vhalf fall=1 td=$&tm targ v(out0) val=$&vmid fall=1 td=$&tm
    meas tran tr trig v(out0) val=$&v10 rise=1 td=$&tm targ v(out0) val=$&v90 rise=1 td=$&tm
    meas tran tf trig v(out0) val=$&v90 fall=1 td=$&tfall targ v(out0) val=$&v10 fall=1 td=$&tfall
    meas tran thigh trig v(out0) val=$&vmid rise=1 td=$&tm targ v(out0) val=$&vmid fall=1 td=$&tm
    meas tran t02 trig v(out0) val=$&vmid rise=1 td=$&tm targ v(out2) val=$&vmid rise=1 td=$&tm
    meas tran tdtap trig v(a) val=$&vhalf rise=1 td=$&tm targ v(tap0) val=$&vmid rise=1 td=$&tm
    meas tran trtap trig v(tap0) val=$&v10 rise=1 td=$&tm targ v(tap0) val=$&v90 rise=1 td=$&tm
    let t1 = tm + 2*per
    meas tran iavg avg i(vdd) from=$&tm to=$&t1
    let tq0 = tm + 100p
    let tq1 = tq0 + per/2
    meas tran qa integ i(va) from=$&tq0 to=$&tq1
    let duty = thigh/per
    let spacing = t02/per
    let pwr4 = -2*iavg*vsup*1e3
    let cin = -qa/(2*$swing)
    echo "CASE swing $swing f $f"
    print tdr tdf tr tf duty spacing tdtap trtap pwr4 cin
  end
end
.endc
.end
