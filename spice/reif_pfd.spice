* ----------------------------------------------------------------------------
* reif_pfd.spice   NAND tri-state phase-frequency detector
* ----------------------------------------------------------------------------
.subckt reif_pfd vdd vss ref fb up upb dn dnb

* ref receiver
* One inverting stage on each input. The NAND latches act on falling inputs, so
* the detector fires on the rising edges of ref and fb.
xnrefrx ref_sq      ref       vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ wide so a slow ref edge adds little delay
xprefrx ref_sq      ref       vdd         vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15    ad=2.61 as=2.61 pd=18.58 ps=18.58     $ 3x n puts the threshold near vdd/2

* ref edge latch
xnrefe1 ref_edge    ref_sq    ref_edge_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnrefe2 ref_edge_s1 up_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xprefe1 ref_edge    ref_sq    vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xprefe2 ref_edge    up_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xnrefa1 ref_arm     ref_edge  ref_arm_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnrefa2 ref_arm_s1  ref_hold  vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xprefa1 ref_arm     ref_edge  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xprefa2 ref_arm     ref_hold  vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xnrefh1 ref_hold    ref_arm   ref_hold_s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnrefh2 ref_hold_s1 reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xprefh1 ref_hold    ref_arm   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xprefh2 ref_hold    reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above

* up gate
xnrefo1 up_n        ref_edge  up_s1       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ three in series, drives the pair below
xnrefo2 up_s1       ref_arm   up_s2       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xnrefo3 up_s2       reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xprefo1 up_n        ref_edge  vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ pulls up through the pass gate
xprefo2 up_n        ref_arm   vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xprefo3 up_n        reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above

* up and upb pair
xnrefq  up          up_n      vss         vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58     $ 15 fF switch gate plus reset input
xprefq  up          up_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ ratio set with the pass gate to align crossings
xnreft  up_n        vdd       upb         vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15  ad=0.261 as=0.261 pd=2.38 ps=2.38     $ pass gate matched to the inverter delay
xpreft  up_n        vss       upb         vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58     $ pass gate matched to the inverter delay

* fb receiver
xnfbrx  fb_sq       fb        vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ same as the ref receiver
xpfbrx  fb_sq       fb        vdd         vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15    ad=2.61 as=2.61 pd=18.58 ps=18.58     $ 3x n puts the threshold near vdd/2

* fb edge latch
xnfbe1  fb_edge     fb_sq     fb_edge_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnfbe2  fb_edge_s1  dn_n      vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xpfbe1  fb_edge     fb_sq     vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xpfbe2  fb_edge     dn_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xnfba1  fb_arm      fb_edge   fb_arm_s1   vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnfba2  fb_arm_s1   fb_hold   vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xpfba1  fb_arm      fb_edge   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xpfba2  fb_arm      fb_hold   vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xnfbh1  fb_hold     fb_arm    fb_hold_s1  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load, series pair
xnfbh2  fb_hold_s1  reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above
xpfbh1  fb_hold     fb_arm    vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ light load
xpfbh2  fb_hold     reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as above

* dn gate
xnfbo1  dn_n        fb_edge   dn_s1       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ three in series, drives the pair below
xnfbo2  dn_s1       fb_arm    dn_s2       vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xnfbo3  dn_s2       reset_dly vss         vss sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xpfbo1  dn_n        fb_edge   vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ pulls up through the pass gate
xpfbo2  dn_n        fb_arm    vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above
xpfbo3  dn_n        reset_dly vdd         vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58       $ as above

* dn and dnb pair
xnfbq   dn          dn_n      vss         vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58     $ 15 fF switch gate plus reset input
xpfbq   dn          dn_n      vdd         vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.15 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ ratio set with the pass gate to align crossings
xnfbt   dn_n        vdd       dnb         vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15  ad=0.261 as=0.261 pd=2.38 ps=2.38     $ pass gate matched to the inverter delay
xpfbt   dn_n        vss       dnb         vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58     $ pass gate matched to the inverter delay

* reset and delay
* Reset is taken from the buffered outputs, so both pulses reach full swing before
* they are cleared.
xnrs1   reset_n     up        reset_s1    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ only fires when both pulses overlap
xnrs2   reset_s1    dn        vss         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as above
xprs1   reset_n     up        vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ light load
xprs2   reset_n     dn        vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ as above
xnrd1   reset_mid   reset_n   vss         vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58     $ weak stage stretches the reset pulse
xprd1   reset_mid   reset_n   vdd         vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ weak stage stretches the reset pulse
xnrd2   reset_dly   reset_mid vss         vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58       $ fans out to four gates
xprd2   reset_dly   reset_mid vdd         vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58       $ fans out to four gates

cw_reset_dly reset_dly vss 2f                                            $ wire estimate
cw_reset_n   reset_n   vss 1f                                            $ wire estimate
.ends reif_pfd
