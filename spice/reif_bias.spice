* ----------------------------------------------------------------------------
* reif_bias.spice   constant-gm bias and PTAT pump current
* ----------------------------------------------------------------------------
.subckt reif_bias vdd vss en nbias pbias ncp

* enable
xmie  enb   en    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xmip  enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum inverter
xmnof ncore enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L keeps hot leakage off the core
xmnog nbias enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ empties the output filter with the core
xmpof pbias en    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L keeps hot leakage off pbias
xmcof ncp   enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L, ncp carries only 1 uA
cw_enb  enb   vss  5f                                                                                     $ wire estimate

* beta multiplier core
xmn1  ncore ncore vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ core diode, nbias is its filtered copy
xmn2  pbias ncore src   vss  sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 4x xmn1 sets the gm ratio
xmp3  ncore pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ copy of the pbias diode
xmp4  pbias pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ is the pbias output diode
xrs   src   vss   vss        sky130_fd_pr__res_high_po_1p41 l=39.6                                        $ 9.4 kOhm, trimmed for 10 uA at tt
cw_src  src   vss  5f                                                                                     $ wire estimate

* start-up
xmsu  kick  enb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak pull-up, under 1 uA
xmss  kick  ncore vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ outruns the pull-up once the core runs
xmsk  kick  enb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds start-up off while disabled
xmsi  pbias kick  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long L, no leakage into the core once idle
cw_kick kick  vss  5f                                                                                     $ wire estimate

* nbias output filter
* The regulator's tail copies nbias, and the core's noise above the loop
* bandwidth reached vreg through it. Gates draw no current, so the filter
* costs no headroom; 0.8 us is well inside the 2 us bias settling wait.
xrn0  ncore rn1   vss        sky130_fd_pr__res_high_po_0p35 l=49                                          $ 50 kOhm unit, 200 kOhm in all
xrn1  rn1   rn2   vss        sky130_fd_pr__res_high_po_0p35 l=49                                          $ unit
xrn2  rn2   rn3   vss        sky130_fd_pr__res_high_po_0p35 l=49                                          $ unit
xrn3  rn3   nbias vss        sky130_fd_pr__res_high_po_0p35 l=49                                          $ unit
xcn   nbias vss              sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                         $ 2 pF, pole near 400 kHz
cw_ncore ncore vss 5f                                                                                     $ wire estimate

* error amplifier
* The unit current is set by the core's resistor voltage, I Rs, about 95 mV at
* 27 C. In this moderately inverted core it rises 1.55 times from -40 to 125 C,
* which offsets the ring's gain falling over the same span at a held frequency.
xmat  tail  pbias vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ 2.5 uA tail
xmaa  mir   src   tail  vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58   $ pfet pair for a 0.1 V input, area for offset
xmab  gate  fb    tail  vdd  sky130_fd_pr__pfet_01v8 w=4    l=2    ad=1.16   as=1.16   pd=8.58 ps=8.58   $ pfet pair for a 0.1 V input, area for offset
xmam  mir   mir   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ long L for gain
xmao  gate  mir   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ long L for gain
xcc   gate  vss              sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                         $ 1 pF dominant pole, 87 degrees margin
cw_tail tail  vss  5f                                                                                     $ wire estimate
cw_mir  mir   vss  5f                                                                                     $ wire estimate
cw_gate gate  vss  5f                                                                                     $ wire estimate

* follower and unit resistor
xmf   pu    gate  fb    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ gate near the amplifier mirror level
xrb0  fb    rb1   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit, twelve in series, 96 kOhm for 1 uA
xrb1  rb1   rb2   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb2  rb2   rb3   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb3  rb3   rb4   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb4  rb4   rb5   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb5  rb5   rb6   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb6  rb6   rb7   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb7  rb7   rb8   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb8  rb8   rb9   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb9  rb9   rb10  vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb10 rb10  rb11  vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
xrb11 rb11  vss   vss        sky130_fd_pr__res_high_po_1p41 l=34                                          $ filter unit
cw_fb   fb    vss  10f                                                                                    $ wire estimate

* unit current mirror
xmpu  pu    pu    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58 ps=4.58   $ long L, drain near the copy's drain level
xmpc  ncp   pu    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58   as=0.58   pd=4.58 ps=4.58   $ 1:1 copy of xmpu
xmnc  ncp   ncp   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58 ps=2.58   $ is the ncp output diode
cw_pu   pu    vss  5f                                                                                     $ wire estimate

.ends reif_bias
