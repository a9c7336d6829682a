* ----------------------------------------------------------------------------
* reif_buf.spice   ring-to-1.8 V clock buffer with divider tap
* ----------------------------------------------------------------------------
.subckt reif_buf vdd vss inp inn out tap

* input comparator
* The tail gate is tied to vss so the buffer needs no bias line. Its current
* follows the corner, about 110 to 190 uA while xpb conducts.
xpt  s    vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ wide enough for a fast decision at o
xpa  o    inp  s    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ area sets delay mismatch, gate about 4 fF
xpb  m    inn  s    vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ matches xpa
xnm  m    m    vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ long l keeps mirror offset low
xno  o    m    vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58      $ matches xnm

* main driver chain
xn1  o1   o    vss  vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    $ small load on o, not min size for matching
xp1  o1   o    vdd  vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38    $ 2:1 for a mid-rail trip point
xn2  o2   o1   vss  vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58    $ fan-out about 3
xp2  o2   o1   vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fan-out about 3
xn3  out  o2   vss  vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ 150 fF fall in under 100 ps
xp3  out  o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74 $ 150 fF rise in under 100 ps

* divider tap
xnt  tap  o2   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 fF clock-gate load, light on o2
xptp tap  o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 5 fF clock-gate load

* wiring
cw_s  s   vss 0.5f                                                                                  $ wire estimate
cw_m  m   vss 0.5f                                                                                  $ wire estimate
cw_o  o   vss 0.5f                                                                                  $ wire estimate
cw_o1 o1  vss 0.5f                                                                                  $ wire estimate
cw_o2 o2  vss 1f                                                                                    $ wire estimate
.ends reif_buf
