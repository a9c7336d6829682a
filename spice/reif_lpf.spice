* ----------------------------------------------------------------------------
* reif_lpf.spice   passive second-order loop filter
* ----------------------------------------------------------------------------
.subckt reif_lpf vctrl vss

* zero: R in series with C1
xr1  vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=68             $ 16 kOhm, same unit as the pump's V-to-I resistor
xc1a zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 50, four plates for a square floorplan
xc1b zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 50
xc1c zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 50
xc1d zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 50

* ripple pole
xc2  vctrl vss  sky130_fd_pr__cap_mim_m3_1 w=17 l=17                  $ C2 0.6 pF, pole 6.5 times crossover

cw_vctrl vctrl vss 20f                                                $ wire estimate
.ends reif_lpf
