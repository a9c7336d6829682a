* ----------------------------------------------------------------------------
* reif_core.spice   REIF analog top, every block instantiated
* ----------------------------------------------------------------------------
.subckt reif_core vdd vss ref out0 out1 out2 out3 divout vctrl hi lo
+ bias_en ldo_en pump_en pre0 pre1 sel0 sel1 sel2 sel3 coarse0 coarse1
+ band0 band1 band2 band3 band4 n0 n1 n2 n3 div_rstb

* bias
xbias   vdd vss bias_en nbias pbias ncp                          reif_bias

* phase detector, pump, filter
xpfd    vdd vss ref divout div_rstb up upb dn dnb                reif_pfd
xcp     vdd vss ncp pbias up upb dn dnb pump_en sel0 sel1 sel2 sel3 vctrl reif_cp
xlpf    vctrl vss                                                reif_lpf
xwindow vdd vss nbias vctrl pre0 pre1 hi lo                      reif_window

* regulated ring
xldo    vdd vss nbias ldo_en vctrl vreg                          reif_ldo
xosc    vreg vss a b c d band0 band1 band2 band3 band4 coarse0 coarse1 reif_osc

* phase buffers, one a phase, each with its tap
xbuf0   vdd vreg vss a c out0 tap0                                    reif_buf
xbuf1   vdd vreg vss b d out1 tap1                                    reif_buf
xbuf2   vdd vreg vss c a out2 tap2                                    reif_buf
xbuf3   vdd vreg vss d b out3 tap3                                    reif_buf

* divider on tap 0
xdiv    vdd vss tap0 n0 n1 n2 n3 div_rstb divout                 reif_div

* tap dummies
* Taps 1 to 3 carry the gates of the divider's clock input, so every buffer
* sees the same load and the four phases stay equal.
xdummy1n vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the divider clock input nfet
xdummy1p vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of the divider clock input pfet
xdummy2n vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the divider clock input nfet
xdummy2p vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of the divider clock input pfet
xdummy3n vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the divider clock input nfet
xdummy3p vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ copy of the divider clock input pfet

cw_tap0   tap0   vss 5f                                          $ wire estimate, equal on every tap
cw_tap1   tap1   vss 5f                                          $ wire estimate, equal on every tap
cw_tap2   tap2   vss 5f                                          $ wire estimate, equal on every tap
cw_tap3   tap3   vss 5f                                          $ wire estimate, equal on every tap
cw_vreg   vreg   vss 30f                                         $ wire estimate
cw_divout divout vss 10f                                         $ wire estimate
.ends reif_core
