* ----------------------------------------------------------------------------
* reif_lpf.spice   passive second-order loop filter
* ----------------------------------------------------------------------------
.subckt reif_lpf vctrl vss

* zero: R in series with C1
* R is 8 kOhm, half the first loop's, because its thermal noise was the largest
* jitter source left. C1 and C2 are doubled to hold the zero and the ripple pole,
* and the pump runs twice the current for the same crossover.
xr1  vctrl zero vss sky130_fd_pr__res_high_po_1p41 l=34             $ 8 kOhm, same unit as the pump's V-to-I resistor
xc1a zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100, eight plates for a square floorplan
xc1b zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1c zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1d zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1e zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1f zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1g zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100
xc1h zero  vss  sky130_fd_pr__cap_mim_m3_1 w=79 l=79                  $ C1 12.5 pF of 100

* ripple pole
xc2a vctrl vss  sky130_fd_pr__cap_mim_m3_1 w=17 l=17                  $ C2 0.6 pF of 1.2, pole 6.5 times crossover
xc2b vctrl vss  sky130_fd_pr__cap_mim_m3_1 w=17 l=17                  $ C2 0.6 pF of 1.2

cw_vctrl vctrl vss 30f                                                $ wire estimate, longer run around the larger C1
.ends reif_lpf
