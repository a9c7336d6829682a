* ------------------------------------------------------------------
* reif_window.spice   control-voltage window comparator and preset
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* comparator, out high when inp above inn
* ------------------------------------------------------------------
.subckt reif_window_comp vdd vss nbias inp inn out

* input stage
xtail tail  nbias vss  vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ half the nbias diode, 5 uA tail
xinp  diode inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ lvt for headroom at 0.8 V, long L for offset
xinn  first inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xinp
xload diode diode vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ long L keeps its offset share low
xmirr first diode vdd  vdd sky130_fd_pr__pfet_01v8     w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xload

* hysteresis
* A twentieth of the load current is added to the first-stage output while
* the output is high, which holds the state for about 5 mV of input.
xhsrc hyst  diode vdd  vdd sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 1/20 of the load, about 0.13 uA
xhsw  first second hyst vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch

* gain stage
xgain second first vdd vdd sky130_fd_pr__pfet_01v8     w=4    l=2    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ twice xmirr for no systematic offset
xsink second nbias vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 5 uA, matches xgain at balance

* output inverter
xoutp out second vdd vdd sky130_fd_pr__pfet_01v8       w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ long L limits crowbar near the trip
xoutn out second vss vss sky130_fd_pr__nfet_01v8       w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L limits crowbar near the trip

cw_first  first  vss 2f                                                                                 $ wire estimate
cw_second second vss 2f                                                                                 $ wire estimate
.ends reif_window_comp

* ------------------------------------------------------------------
* window: ladder, two comparators, preset switches
* ------------------------------------------------------------------
.subckt reif_window vdd vss nbias vctrl pre0 pre1 hi lo

* reference ladder
* Every segment is built from one resistor unit so that the head resistance,
* which has its own corner spread, cancels in the ratios. The taps sit at
* 8/17, 1/2 and 9/17 of vdd.
xrt1 vdd  top1 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ 4.7 kOhm unit, 45 uA ladder
xrt2 top1 top2 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrt3 top2 top3 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrt4 top3 vhi  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrh1 vhi  vmid vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ four units in parallel, quarter unit
xrh2 vhi  vmid vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrh3 vhi  vmid vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrh4 vhi  vmid vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrl1 vmid vlo  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ four units in parallel, quarter unit
xrl2 vmid vlo  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrl3 vmid vlo  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrl4 vmid vlo  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrb1 vlo  bot1 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrb2 bot1 bot2 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrb3 bot2 bot3 vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit
xrb4 bot3 vss  vss sky130_fd_pr__res_high_po_1p41 l=19.2                  $ unit

cw_vhi  vhi  vss 10f                                                      $ wire estimate
cw_vmid vmid vss 10f                                                      $ wire estimate
cw_vlo  vlo  vss 10f                                                      $ wire estimate

* comparators
xcmphi vdd vss nbias vctrl vhi   hi reif_window_comp
xcmplo vdd vss nbias vlo   vctrl lo reif_window_comp

* preset select inverters
xi0p pre0b pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ minimum, drives four gates
xi0n pre0b pre0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xi1p pre1b pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ minimum, drives four gates
xi1n pre1b pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

cw_pre0b pre0b vss 5f                                                     $ wire estimate
cw_pre1b pre1b vss 5f                                                     $ wire estimate

* preset paths
* Each path is two transmission gates in series, one per select bit, which
* decodes the select without logic gates. The hi path closes on pre0 and
* pre1, the lo path on pre1 and pre0b, the mid path on pre0 and pre1b.
xhan vhi   pre0  hmid  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ sized for about 1 kOhm per path
xhap vhi   pre0b hmid  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ twice nfet width for mobility
xhbn hmid  pre1  vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ as xhan
xhbp hmid  pre1b vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as xhap

xlan vlo   pre0b lmid  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ as xhan
xlap vlo   pre0  lmid  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as xhap
xlbn lmid  pre1  vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ as xhan
xlbp lmid  pre1b vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as xhap

xman vmid  pre0  mmid  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ as xhan
xmap vmid  pre0b mmid  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as xhap
xmbn mmid  pre1b vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58       $ as xhan
xmbp mmid  pre1  vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ as xhap
.ends reif_window
