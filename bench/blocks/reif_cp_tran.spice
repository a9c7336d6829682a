reif_cp transient bench
* ----------------------------------------------------------------------------
* reif_cp_tran.spice   locked ripple and single up pulse charge
* ----------------------------------------------------------------------------
.include header.spice

vdd vdd 0 {vdd}

* bias generators
iunit  vdd ncp 1u
xncp   ncp ncp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ipbias pbias 0 10u
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 11, enabled
ven   en   0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 {vdd}

* locked: up and dn together, 200 ps at half swing, every 20 ns
vup   up   0 pulse(0 {vdd} 2n 50p 50p 150p 20n)
vupb  upb  0 pulse({vdd} 0 2n 50p 50p 150p 20n)
vdn   dn   0 pulse(0 {vdd} 2n 50p 50p 150p 20n)
vdnb  dnb  0 pulse({vdd} 0 2n 50p 50p 150p 20n)

xcplock vdd 0 ncp pbias up upb dn dnb en sel0 sel1 sel2 sel3 outlock reif_cp
vmlock  outlock vlock 0
xrlock  vlock zlock 0 sky130_fd_pr__res_high_po_1p41 l=68
xc1lock zlock 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xc2lock vlock 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* single up pulse, 1 ns at half swing
vup1  up1  0 pulse(0 {vdd} 62n 50p 50p 950p 1u)
vupb1 upb1 0 pulse({vdd} 0 62n 50p 50p 950p 1u)

xcpone vdd 0 ncp pbias up1 upb1 0 vdd en sel0 sel1 sel2 sel3 outone reif_cp
vmone  outone vone 0
xrone  vone zone 0 sky130_fd_pr__res_high_po_1p41 l=68
xc1one zone 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xc2one vone 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

.ic v(vlock)={0.5*vdd} v(zlock)={0.5*vdd} v(vone)={0.5*vdd} v(zone)={0.5*vdd}
* Keep the 10 ps max step. At 20 ps ngspice stops with a too-small time step
* at the fifth pump edge.
.options method=trap
.tran 2p 81n 0 10p

* last full cycle
.meas tran qcycle   integ i(vmlock) from=61n to=81n
.meas tran qsettle  integ i(vmlock) from=41n to=61n
.meas tran vmax     max v(vlock) from=61n to=81n
.meas tran vmin     min v(vlock) from=61n to=81n
.meas tran ripple   param='vmax-vmin'
.meas tran vzstart  find v(zlock) at=61n
.meas tran vzend    find v(zlock) at=81n
.meas tran qpulse   integ i(vmone) from=61n to=70n
.meas tran iref     avg i(vmone) from=62.5n to=62.9n

.meas tran qup      integ i(vup)  from=61.9n to=62.15n
.meas tran qupb     integ i(vupb) from=61.9n to=62.15n
.meas tran qdn      integ i(vdn)  from=61.9n to=62.15n
.meas tran qdnb     integ i(vdnb) from=61.9n to=62.15n

.options fourgridsize=4000
.four 50meg v(vlock)
.end
