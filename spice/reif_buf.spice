* ----------------------------------------------------------------------------
* reif_buf.spice   ring-to-1.8 V clock buffer with divider tap
* ----------------------------------------------------------------------------
.subckt reif_buf vdd vreg vss inp inn out tap
* vreg is not connected in this cell

* input comparator
* The tail gate is tied to vss so the buffer needs no bias line.
* xpa takes inn, so o rises through xpa on the rising output edge and the
* slower mirror path sets only the falling edge, which spacing does not use.
* The pair's threshold offset over the ring's slope is most of the delay
* mismatch. Each gate loads its ring net with about 40 fF.
xpt  s    vss  vdd  vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16 $ about 570 uA while xpb conducts, keeps the mirror fast
xpa  o    inn  s    vdd sky130_fd_pr__pfet_01v8 w=18  l=0.3  nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16 $ 5.4 um2 for 1.0 ps of pair sigma
xpb  m    inp  s    vdd sky130_fd_pr__pfet_01v8 w=18  l=0.3  nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16 $ matches xpa
xnm  m    m    vss  vss sky130_fd_pr__nfet_01v8 w=8   l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ long l lowers gm, so its offset counts less
xno  o    m    vss  vss sky130_fd_pr__nfet_01v8 w=8   l=1          ad=2.32  as=2.32  pd=16.58 ps=16.58 $ matches xnm

* main driver chain, four inversions
xn1  o1   o    vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sets the rising edge's trip point, 4 um for matching
xp1  o1   o    vdd  vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 2:1 for a mid-rail trip point
xn2  o2   o1   vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fan-out about 2
xp2  o2   o1   vdd  vdd sky130_fd_pr__pfet_01v8 w=10  l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ fan-out about 2, fast o2 rise
xn3  o3   o2   vss  vss sky130_fd_pr__nfet_01v8 w=7   l=0.15 nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16 $ fan-out about 2, fast o3 fall
xp3  o3   o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=16  l=0.15 nf=2 ad=2.32  as=4.64  pd=16.58 ps=33.16 $ fan-out about 2
xn4  out  o3   vss  vss sky130_fd_pr__nfet_01v8 w=7   l=0.15 nf=2 ad=1.015 as=2.03  pd=7.58  ps=15.16 $ 150 fF fall in under 100 ps
xp4  out  o3   vdd  vdd sky130_fd_pr__pfet_01v8 w=22  l=0.15 nf=4 ad=3.19  as=4.785 pd=23.16 ps=34.74 $ 150 fF rise in under 100 ps

* divider tap
xnt  tap  o3   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 fF clock-gate load, light on o3
xptp tap  o3   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 5 fF clock-gate load

* wiring
cw_s  s   vss 1f                                                                                    $ wire estimate, wide pair
cw_m  m   vss 0.5f                                                                                  $ wire estimate
cw_o  o   vss 0.5f                                                                                  $ wire estimate
cw_o1 o1  vss 0.5f                                                                                  $ wire estimate
cw_o2 o2  vss 1f                                                                                    $ wire estimate
cw_o3 o3  vss 1f                                                                                    $ wire estimate
.ends reif_buf
