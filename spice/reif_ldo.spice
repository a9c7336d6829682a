* ----------------------------------------------------------------------------
* reif_ldo.spice   ring supply regulator, unity-gain follower
* ----------------------------------------------------------------------------
.subckt reif_ldo vdd vss nbias en vctrl vreg

* input pair
xm1  mir  vreg  tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
+    ad=5.8 as=8.7 pd=41.16 ps=61.74                                  $ lvt keeps the tail out of triode at ss and cold, 90 uA a side
xm2  gate vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4
+    ad=5.8 as=8.7 pd=41.16 ps=61.74                                  $ matches xm1, 1.6 mS keeps 1 MHz noise near 11 nV

* mirror load
xm3  mir  mir   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5
+    ad=1.856 as=1.856 pd=13.38 ps=13.38                              $ same current density as xm8, so gate rests at mir
xm4  gate mir   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=0.5
+    ad=1.856 as=1.856 pd=13.38 ps=13.38                              $ matches xm3

* The resistor holds the amplifier gain near 12 so the pass gate pole stays
* well above the loop crossover. It carries no current when the loop is balanced.
xr1  gate mir   vss  sky130_fd_pr__res_high_po_0p69 l=40              $ 19 kOhm

* tail and enable
xm5  tail nbias src  vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8
+    ad=5.8 as=7.25 pd=42.32 ps=52.9                                  $ 20x the nbias unit, 180 uA at its low drain voltage
xm6  src  en    vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4
+    ad=2.9 as=4.35 pd=21.16 ps=31.74                                 $ wide, 7 mV drop so the tail mirror barely moves
xm7  gate en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+    ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ minimum, only has to hold the gate at vdd

* pass device
xm8  vreg gate  vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=70 l=0.5 nf=14
+    ad=10.15 as=11.6 pd=74.06 ps=84.64                               $ 1.5 mA at 0.67 V drop at ss, l=0.5 for supply rejection

* output capacitor
xc1a vreg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158                  $ 50 pF of 200, sets the dominant pole
xc1b vreg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158                  $ 50 pF of 200
xc1c vreg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158                  $ 50 pF of 200
xc1d vreg vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158                  $ 50 pF of 200

cw_gate gate vss 10f                                                  $ wire estimate
cw_mir  mir  vss 5f                                                   $ wire estimate
cw_tail tail vss 5f                                                   $ wire estimate
cw_vreg vreg vss 30f                                                  $ wire estimate
.ends reif_ldo
