reif_ldo ac bench
* ----------------------------------------------------------------------------
* reif_ldo_ac.spice   regulator loop, supply rejection and noise
* ----------------------------------------------------------------------------
.include header.spice

vdd  vdd   0 {vdd} ac 0
ven  en    0 {vdd}
vc   vctrl 0 {0.5*vdd} ac 1

* nbias reference
ib   0 nbias 10u
xmb  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xldo vdd 0 nbias en vctrl vreg reif_ldo

* ring load at 600 MHz
* The load resistor is kept noiseless so the noise figure is the regulator's own.
rload vreg 0 800 noisy=0
cload vreg 0 2p

.control
op
echo op vreg $&v(vreg) gate $&v(xldo.gate) mir $&v(xldo.mir) tail $&v(xldo.tail)
let supply_ma = -1000*i(vdd)
let pass_ma = 1000*@m.xldo.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
echo op supply_ma $&supply_ma pass_ma $&pass_ma

* loop gain from the follower response, A = H/(1-H)
foreach r 2250 800 600
  alter rload = $r
  ac dec 40 1k 2G
  let h   = v(vreg)
  let hm  = mag(h)
  let a   = h/(1-h)
  let am  = mag(a)
  let aph = 180 + 180/pi*vp(a)
  meas ac h_dc    find hm at=1k
  meas ac a_dc    find am at=1k
  meas ac ugf     when am=1
  meas ac pm      find aph at=ugf
  meas ac h_peak  max hm
  let h3 = hm*sqrt(2)
  meas ac f_3db   when h3=h_dc fall=1
  meas ac ph_2p5m find vp(h) at=2.5e6
  let peaking_db   = db(h_peak/h_dc)
  let lag_2p5m_deg = -180/pi*ph_2p5m
  let ugf_mhz      = ugf/1e6
  let f_3db_mhz    = f_3db/1e6
  echo loop r $r a_dc $&a_dc ugf_mhz $&ugf_mhz pm $&pm f_3db_mhz $&f_3db_mhz peaking_db $&peaking_db lag_2p5m_deg $&lag_2p5m_deg
end
alter rload = 800

* supply rejection
alter @vc[acmag]=0
alter @vdd[acmag]=1
ac dec 20 1k 1G
let psr = db(mag(v(vreg)))
meas ac psr_dc   find psr at=1k
meas ac psr_1m   find psr at=1e6
meas ac psr_10m  find psr at=1e7
meas ac psr_worst max psr

* input-referred noise
alter @vdd[acmag]=0
alter @vc[acmag]=1
noise v(vreg) vc dec 1 10e3 10e6
setplot previous
print inoise_spectrum onoise_spectrum
.endc
.end
