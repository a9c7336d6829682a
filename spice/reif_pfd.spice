* ----------------------------------------------------------------------------
* reif_pfd.spice   NAND tri-state phase-frequency detector
* ----------------------------------------------------------------------------
.subckt reif_pfd vdd vss ref fb rstb up upb dn dnb

* ============================================================================
* ref side
* ============================================================================
* ref receiver
* One inverting stage on each input. The NAND latches act on falling inputs, so
* the detector fires on the rising edges of ref and fb. The threshold is set below
* vdd/2 so that the slow ref edge is not late against the sharp fb edge.
xnrefrx  ref_sq      ref       vss         vss sky130_fd_pr__nfet_01v8 w=6 l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58      $ 1:1 ratio lowers the threshold for the slow ref edge
xprefrx  ref_sq      ref       vdd         vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58      $ wide so a slow ref edge adds little delay

* ref edge latch
xnrefe1  ref_edge    ref_sq    ref_edge_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnrefe2  ref_edge_s1 up_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xprefe1  ref_edge    ref_sq    vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xprefe2  ref_edge    up_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xnrefa1  ref_arm     ref_edge  ref_arm_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnrefa2  ref_arm_s1  ref_hold  vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xprefa1  ref_arm     ref_edge  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xprefa2  ref_arm     ref_hold  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xnrefh1  ref_hold    ref_arm   ref_hold_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnrefh2  ref_hold_s1 reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xprefh1  ref_hold    ref_arm   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xprefh2  ref_hold    reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above

* up gate
xnrefo1  up_n        ref_edge  up_s1       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ three in series, drives both output paths
xnrefo2  up_s1       ref_arm   up_s2       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xnrefo3  up_s2       reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xprefo1  up_n        ref_edge  vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ fast release at reset
xprefo2  up_n        ref_arm   vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xprefo3  up_n        reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above

* up and upb drivers
* up goes through an always-on pass gate and one inverter, upb through two
* inverters. The pass gate stands in for the extra inverter, so the pair crosses
* at the same time and both pump switches see inverter-driven edges.
xnrefg   up_n        vdd       up_d        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, delay matched to xnrefi
xprefg   up_n        vss       up_d        vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78      $ sets the up fall against the upb rise
xnrefq   up          up_d      vss         vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15  ad=0.406 as=0.406 pd=3.38 ps=3.38      $ sharp fall into the pump switch gates
xprefq   up          up_d      vdd         vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58        $ rise matched to the upb fall
xnrefi   up_int      up_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light, only drives xnrefb and xprefb
xprefi   up_int      up_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78      $ as above
xnrefb   upb         up_int    vss         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58        $ sharp fall into the pump switch gates
xprefb   upb         up_int    vdd         vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58      $ sharp rise into the pump switch gates

* ============================================================================
* fb side
* ============================================================================
* fb receiver
xnfbrx   fb_sq       fb        vss         vss sky130_fd_pr__nfet_01v8 w=6 l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58      $ same as the ref receiver
xpfbrx   fb_sq       fb        vdd         vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58      $ same as the ref receiver

* fb edge latch
xnfbe1   fb_edge     fb_sq     fb_edge_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnfbe2   fb_edge_s1  dn_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xpfbe1   fb_edge     fb_sq     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xpfbe2   fb_edge     dn_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xnfba1   fb_arm      fb_edge   fb_arm_s1   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnfba2   fb_arm_s1   fb_hold   vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xpfba1   fb_arm      fb_edge   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xpfba2   fb_arm      fb_hold   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xnfbh1   fb_hold     fb_arm    fb_hold_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load, series pair
xnfbh2   fb_hold_s1  reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above
xpfbh1   fb_hold     fb_arm    vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ light load
xpfbh2   fb_hold     reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as above

* dn gate
xnfbo1   dn_n        fb_edge   dn_s1       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ three in series, drives both output paths
xnfbo2   dn_s1       fb_arm    dn_s2       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xnfbo3   dn_s2       reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xpfbo1   dn_n        fb_edge   vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ fast release at reset
xpfbo2   dn_n        fb_arm    vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above
xpfbo3   dn_n        reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58        $ as above

* dn and dnb drivers
xnfbg    dn_n        vdd       dn_d        vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ same as the up side
xpfbg    dn_n        vss       dn_d        vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15  ad=0.174 as=0.174 pd=1.78 ps=1.78      $ same as the up side
xnfbq    dn          dn_d      vss         vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15  ad=0.406 as=0.406 pd=3.38 ps=3.38      $ same as the up side
xpfbq    dn          dn_d      vdd         vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58        $ same as the up side
xnfbi    dn_int      dn_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ same as the up side
xpfbi    dn_int      dn_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15  ad=0.464 as=0.464 pd=3.78 ps=3.78      $ same as the up side
xnfbb    dnb         dn_int    vss         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58        $ same as the up side
xpfbb    dnb         dn_int    vdd         vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58      $ same as the up side

* ============================================================================
* Reset
* ============================================================================
* The reset is taken from up_n and dn_n, so the four outputs carry equal loads.
* Its length comes from the series pull-up and the weak inverter pull-down.
* rstb low holds reset_on high, which clears both edge latches and holds up and
* dn low. Released while ref or fb is high, a side waits for that input to fall,
* so the first compare is always on fresh edges.
xnrs1    reset_on    up_n      reset_s0    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, either input releases reset
xnrs2    reset_on    dn_n      reset_s0    vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ as above
xnrs3    reset_s0    rstb      vss         vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ twice minimum, keeps the release speed
xprs1    reset_on    up_n      reset_s1    vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18      $ series pair, weak to stretch the pulse
xprs2    reset_s1    dn_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15  ad=0.232 as=0.232 pd=2.18 ps=2.18      $ as above
xprs3    reset_on    rstb      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, static hold only
xnrd     reset_dly   reset_on  vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ weak, sets the reset pulse length
xprd     reset_dly   reset_on  vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58        $ fast release, drives four gate inputs

cw_reset_dly reset_dly vss 2f $ wire estimate
cw_reset_on  reset_on  vss 1f $ wire estimate
cw_rstb      rstb      vss 2f $ wire estimate
.ends reif_pfd
