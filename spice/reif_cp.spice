* ----------------------------------------------------------------------------
* reif_cp.spice   current-steering charge pump, 16 slices
* ----------------------------------------------------------------------------
.subckt reif_cp vdd vss ncp pbias up upb dn dnb en sel0 sel1 sel2 sel3 out

* ============================================================================
* Enable and source mirror
* ============================================================================
* Both mirrors stay biased while the pump is disabled. en acts only at the
* steering, so the full current is there as soon as en rises.
xeninvn  enb   en    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ static logic, minimum
xeninvp  enb   en    vdd   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ drives the enable switch gates

xref     pgate ncp   vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ copy of the ncp diode, 1 uA
xrefdio  pgate pgate vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ same w/l as the source slices

* ============================================================================
* Select gating
* ============================================================================
* Each group has its own gate lines, passed from ncp and pgate or clamped off.
* NMOS passes both lines because pgate sits near 0.56 V, below a PMOS pass threshold.
xs0invn  selb0  sel0  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs0invp  selb0  sel0  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs0npass ncp    sel0  ngate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs0nclmp ngate0 selb0 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs0ppass pgate  sel0  pgate0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs0pclmp pgate0 sel0  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum

xs1invn  selb1  sel1  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs1invp  selb1  sel1  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs1npass ncp    sel1  ngate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs1nclmp ngate1 selb1 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs1ppass pgate  sel1  pgate1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs1pclmp pgate1 sel1  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum

xs2invn  selb2  sel2  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs2invp  selb2  sel2  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs2npass ncp    sel2  ngate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs2nclmp ngate2 selb2 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs2ppass pgate  sel2  pgate2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs2pclmp pgate2 sel2  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum

xs3invn  selb3  sel3  vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs3invp  selb3  sel3  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ static logic, minimum
xs3npass ncp    sel3  ngate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs3nclmp ngate3 selb3 vss    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs3ppass pgate  sel3  pgate3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum
xs3pclmp pgate3 sel3  vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ gate line only, minimum

* ============================================================================
* Sink slices
* ============================================================================
xsink00 nsum ncp    vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ base slice, same w/l as the ncp diode
xsink10 nsum ngate0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sel0 slice, unit
xsink20 nsum ngate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sel1 slices, unit
xsink21 nsum ngate1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink30 nsum ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sel2 slices, unit
xsink31 nsum ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink32 nsum ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink33 nsum ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink40 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sel3 slices, unit
xsink41 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink42 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink43 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink44 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink45 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink46 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit
xsink47 nsum ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ unit

* ============================================================================
* Source slices
* ============================================================================
xsrc00 psum pgate  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ base slice, l=4 for matching, w=2 for 0.3 V headroom
xsrc10 psum pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sel0 slice, unit
xsrc20 psum pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sel1 slices, unit
xsrc21 psum pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc30 psum pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sel2 slices, unit
xsrc31 psum pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc32 psum pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc33 psum pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc40 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sel3 slices, unit
xsrc41 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc42 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc43 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc44 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc45 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc46 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
xsrc47 psum pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit

* ============================================================================
* Steering
* ============================================================================
* All selected slices share one transmission gate per path. The PMOS is 2.5 times
* the NMOS width because at 0.9 V the NMOS is in strong inversion and the PMOS is
* barely on, and this ratio nulls the edge charge on out there.
xupn   psum up   steer vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ min L, 0.12 V worst drop at 12 uA
xupp   psum upb  steer vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ width cancels xupn edge charge at 0.9 V
xupdn  psum upb  dump  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ copy of the out path
xupdp  psum up   dump  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ copy of the out path

xdnn   nsum dn   steer vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ min L, 0.12 V worst drop at 12 uA
xdnp   nsum dnb  steer vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ width cancels xdnn edge charge at 0.9 V
xdndn  nsum dnb  dump  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ copy of the out path
xdndp  nsum dn   dump  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ copy of the out path

* enable
* The enable gate sits between both out paths and out, so switch edges while the
* pump is disabled never reach out. Disabled, both sums also go to the dump, and
* the slices keep their current and their drain voltage.
xenn   steer en   out   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58    $ twice the steering gate, drop under 40 mV
xenp   steer enb  out   vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58   $ same 2.5 ratio as the steering
xupbn  psum enb  dump  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ copy of the dump path
xupbp  psum en   dump  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ copy of the dump path
xdnbn  nsum enb  dump  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58    $ copy of the dump path
xdnbp  nsum en   dump  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58    $ copy of the dump path

* ============================================================================
* Dump buffer
* ============================================================================
* Unity-gain 5T amplifier, out on the diode side and dump on the output side.
* It must source or sink a full 16 uA while a single path is on, so the tail is 20 uA.
xbref   nbuf  pbias vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pbias copy, 10 uA
xbdio   nbuf  nbuf  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low overdrive for a low tail drop
xbtaila tail  nbuf  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 10 uA, copy of the diode
xbtailb tail  nbuf  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ second copy for a 20 uA tail
xbinp   mirror out  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ LVT and wide for a 0.6 V low end
xbinn   dump  dump  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches xbinp
xbldio  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ LVT for headroom, l=1 keeps offset near 2 mV
xblout  dump  mirror vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ matches xbldio
xbcap   dump  vss  sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                          $ 0.5 pF, holds dump and sets the buffer pole

* ============================================================================
* Wiring
* ============================================================================
cw_nsum   nsum   vss 10f   $ wire estimate
cw_psum   psum   vss 10f   $ wire estimate
cw_dump   dump   vss 5f    $ wire estimate
cw_steer  steer  vss 5f    $ wire estimate
cw_enb    enb    vss 5f    $ wire estimate
cw_ncp    ncp    vss 10f   $ wire estimate
cw_pgate  pgate  vss 10f   $ wire estimate
.ends reif_cp
