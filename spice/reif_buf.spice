* ----------------------------------------------------------------------------
* reif_buf.spice   ring-to-1.8 V clock buffer with divider tap
* ----------------------------------------------------------------------------
.subckt reif_buf vdd vreg vss inp inn out tap

* first stage on vreg
* Only these four gates sit on the ring nets, and their sources and bulks are
* on vreg and vss, so a step on vdd reaches the ring only through their
* gate-drain capacitance, from the comparator's load on xp and xn. The two
* inverters are skewed on purpose: on the rising output edge xp falls through
* xnp and xn rises early through xpn, so the crossing that the comparator
* sees is set by xnp alone, and the poorly matched LVT pfets barely count.
* Every ring net carries one inp and one inn inverter, so the four nets stay
* equally loaded.
xnp  xp   inp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=24 l=0.33 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74 $ 7.9 um2 for about 1 ps of sigma, the ring's load limits it
xpp  xp   inp  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35       ad=1.74  as=1.74  pd=12.58 ps=12.58 $ restores xp within a half period against xnp's Miller kick
xnn  xn   inn  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=3  l=0.33       ad=0.87  as=0.87  pd=6.58  ps=6.58  $ only the falling output edge, which spacing does not use
xpn  xn   inn  vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6  l=0.35       ad=1.74  as=1.74  pd=12.58 ps=12.58 $ lifts xn before xp falls, LVT for ss at -40 C

* comparator on vdd
* The tail gate is tied to vss so the buffer needs no bias line. xpa takes
* xp, so o rises through the direct side and the mirror sets only the falling
* edge.
xpt  s    vss  vdd  vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ xp and xn swing fast, so a light tail will do
xpa  o    xp   s    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16 $ small, because its gate charge follows vdd and reaches the ring through xnp
xpb  m    xn   s    vdd  sky130_fd_pr__pfet_01v8     w=6  l=0.15 nf=2 ad=0.87  as=1.74  pd=6.58  ps=13.16 $ matches xpa
xnm  m    m    vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ long l lowers gm, so its offset counts less
xno  o    m    vss  vss  sky130_fd_pr__nfet_01v8     w=2  l=1          ad=0.58  as=0.58  pd=4.58  ps=4.58  $ matches xnm

* main driver chain, four inversions
xn1  o1   o    vss  vss  sky130_fd_pr__nfet_01v8     w=4  l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sets the rising edge's trip point, 4 um for matching
xp1  o1   o    vdd  vdd  sky130_fd_pr__pfet_01v8     w=8  l=0.15       ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 2:1 for a mid-rail trip point
xn2  o2   o1   vss  vss  sky130_fd_pr__nfet_01v8     w=4  l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ fan-out about 2
xp2  o2   o1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=10 l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ fan-out about 2, fast o2 rise
xn3  o3   o2   vss  vss  sky130_fd_pr__nfet_01v8     w=8  l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16 $ fan-out about 2, fast o3 fall
xp3  o3   o2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=18 l=0.15 nf=2 ad=2.61  as=5.22  pd=18.58 ps=37.16 $ fan-out about 2
xn4  out  o3   vss  vss  sky130_fd_pr__nfet_01v8     w=10 l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16 $ 150 fF fall in under 100 ps at ss, 7 um gave 114 ps
xp4  out  o3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74 $ 150 fF rise in under 100 ps at ss

* divider tap
xnt  tap  o3   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5 fF clock-gate load, light on o3
xptp tap  o3   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15     ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 5 fF clock-gate load

* wiring
cw_xp xp  vss 1f                                                                                    $ wire estimate, first stage to pair
cw_xn xn  vss 1f                                                                                    $ wire estimate, first stage to pair
cw_s  s   vss 0.5f                                                                                  $ wire estimate
cw_m  m   vss 0.5f                                                                                  $ wire estimate
cw_o  o   vss 0.5f                                                                                  $ wire estimate
cw_o1 o1  vss 0.5f                                                                                  $ wire estimate
cw_o2 o2  vss 1f                                                                                    $ wire estimate
cw_o3 o3  vss 1f                                                                                    $ wire estimate
.ends reif_buf
