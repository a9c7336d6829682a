reif_bias operating point and output currents
.include header.spice

* ----------------------------------------------------------------------------
* supply and device under test
* ----------------------------------------------------------------------------
vdd   vdd   0  {vdd}
ven   en    0  {vdd}
xdut  vdd   0  en  nbias  pbias  ncp  reif_bias
cnb   nbias 0  0.5p                                                   $ wire and gate load
cpb   pbias 0  0.5p                                                   $ wire and gate load
cnc   ncp   0  0.5p                                                   $ wire and gate load

* ----------------------------------------------------------------------------
* consumer copies at the contract sizes
* ----------------------------------------------------------------------------
vdt   vddt  0  {vdd}
vdn   dn    0  0.9
vdp   dp    0  0.9
vdc   dc    0  0.9
xtn   dn    nbias 0    0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp   dp    pbias vddt vddt sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc   dc    ncp   0    0    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter resistor unit
vrf   rf    0  0.008
xrf   rf    0  0  sky130_fd_pr__res_high_po_1p41 l=34

.control
foreach t -40 27 125
set temp = $t
op
let vsup   = v(vdd)
let isup   = -i(vdd)
let inbias = -i(vdn)
let ipbias = i(vdp)
let iunit  = -i(vdc)
let rfilt  = -0.008/i(vrf)
let vunit  = iunit*rfilt
let vref   = v(xdut.src)
let offset = v(xdut.src)-v(xdut.fb)
print vsup isup inbias ipbias iunit rfilt vunit vref offset
print v(nbias) v(pbias) v(ncp) v(xdut.gate) v(xdut.tail) v(xdut.pu)
end
.endc
.end
