reif_bias enable on and off
.include header.spice
.options method=trap

* ----------------------------------------------------------------------------
* fixed supply, enable high from 1 us to 5 us
* ----------------------------------------------------------------------------
vdd   vdd  0  {vdd}
ven   en   0  pwl(0 0 1u 0 1.001u {vdd} 5u {vdd} 5.001u 0)
xdut  vdd  0  en  nbias  pbias  ncp  reif_bias
cnb   nbias 0 0.5p                                                    $ wire and gate load
cpb   pbias 0 0.5p                                                    $ wire and gate load
cnc   ncp   0 0.5p                                                    $ wire and gate load

* ----------------------------------------------------------------------------
* consumer copies at the contract sizes
* ----------------------------------------------------------------------------
vdn   dn   0  0.9
vdp   dp   0  0.9
vdc   dc   0  0.9
xtn   dn   nbias 0   0   sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp   dp   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtc   dc   ncp   0   0   sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
tran 2n 7u
let in = -i(vdn)
let ip = i(vdp)
let ic = -i(vdc)
meas tran inbias  find in at=4.9u
meas tran ipbias  find ip at=4.9u
meas tran iunit   find ic at=4.9u
let th_nbias = 0.9*inbias
let th_pbias = 0.9*ipbias
let th_ncp   = 0.9*iunit
meas tran t_nbias when in=$&th_nbias rise=last
meas tran t_pbias when ip=$&th_pbias rise=last
meas tran t_ncp   when ic=$&th_ncp   rise=last
meas tran iunit_pk max ic from=1u to=5u
meas tran vn_off  find v(nbias) at=7u
meas tran vp_off  find v(pbias) at=7u
meas tran vc_off  find v(ncp)   at=7u
meas tran in_off  find in at=7u
meas tran ip_off  find ip at=7u
meas tran ic_off  find ic at=7u
.endc
.end
