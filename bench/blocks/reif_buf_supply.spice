reif_buf supply: ring frequency against a step on the buffers' supply at held vreg
* ----------------------------------------------------------------------------
* reif_buf_supply.spice   ring frequency against the buffers' supply
* ----------------------------------------------------------------------------
.include header.spice
.options method=trap rshunt=1e12
.param vr=0.908 band=14 coarse=3 step=0

* supplies
* vreg is held, so only the buffers' load on the ring nets and the bank
* switches' gate drive follow the step, as in the vco bench with vctrl held.
vdd  vdd  0 {vdd+step}
vreg vreg 0 {vr}

* codes at the stepped logic level
vb0 band0   0 {(vdd+step)*(floor(band/1)-2*floor(band/2))}
vb1 band1   0 {(vdd+step)*(floor(band/2)-2*floor(band/4))}
vb2 band2   0 {(vdd+step)*(floor(band/4)-2*floor(band/8))}
vb3 band3   0 {(vdd+step)*(floor(band/8)-2*floor(band/16))}
vb4 band4   0 {(vdd+step)*(floor(band/16)-2*floor(band/32))}
vc0 coarse0 0 {(vdd+step)*(coarse-2*floor(coarse/2))}
vc1 coarse1 0 {(vdd+step)*floor(coarse/2)}

* ring and phase buffers
xosc  vreg 0 a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc
xbuf0 vdd  0 a c out0 tap0 reif_buf
xbuf1 vdd  0 b d out1 tap1 reif_buf
xbuf2 vdd  0 c a out2 tap2 reif_buf
xbuf3 vdd  0 d b out3 tap3 reif_buf

* output and divider loads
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
* The default code and vreg are the vco bench's 600 MHz point at tt, -40 C
* on the extracted ring, where the supply step was largest. The schematic
* ring runs faster there. Eight periods are counted after an 8 ns settle.
* The temperature option is set after reset, because reset restores .temp.
echo "RES temp step_mV f_MHz change_pct"
foreach t -40 125
  let f0 = 0
  foreach s 0 -0.09 0.09
    alterparam step = $s
    reset
    option temp = $t
    tran 2p 24n 0 5p
    meas tran t1 when v(a)=v(c) rise=1 td=8n
    meas tran t9 when v(a)=v(c) rise=9 td=8n
    let f = 8e-6/(t9 - t1)
    if f0 = 0
      let f0 = f
    end
    let change = 100*(f - f0)/f0
    let mv = 1e3*$s
    echo "RES $t $&mv $&f $&change"
  end
end
.endc
.end
