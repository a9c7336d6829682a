* ------------------------------------------------------------------
* reif_div.spice   TSPC 2/3 prescaler divider, N = 8 to 12
* ------------------------------------------------------------------
.subckt reif_div vdd vss clk n0 n1 n2 n3 rstb out

* clock buffer
xm1   clkb     clk      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the clk pin near 1.6 fF
xm2   clkb     clk      vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for a mid-rail threshold
xm3   ck       clkb     vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the eight clocked prescaler gates
xm4   ck       clkb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice n for equal edges

* prescaler bit 1 with mode logic
* x1 = not(pre1 + pre2*mode), mode = n2 + n1*count0 + n0*count0b*count1b.
* A high mode stretches a prescaler cycle to three clocks, in N - 8 of every
* four cycles. n3 is not used, every legal N has it high.
xm5   x1       rstb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds x1 high, pre1 and pre2 park high
xm6   x1       ck       p1    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of five must lift x1 in half a clock
xm7   p1       pre1     p2    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm8   p2       pre2     vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm9   p3       n2       vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm10  p4       n1       p3    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm11  p4       count0   p3    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm12  p2       n0       p4    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm13  p2       count0b  p4    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm14  p2       count1b  p4    vdd  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xm6
xm15  x1       pre1     r1    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a slow x1 fall lets y1 finish first
xm16  x1       pre2     m1    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm17  m1       n2       r1    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm18  m1       n1       m2    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm19  m2       count0   r1    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm20  m1       n0       m3    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm21  m3       count0b  m4    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm22  m4       count1b  r1    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm23  r1       rstb     vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset cut, twice the pull-down it serves
xm24  y1       ck       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge has half a clock
xm25  y1       x1       e1    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ y1 must fall before pre1 pulls x1 down
xm26  e1       ck       vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm25
xm27  pre1     y1       vdd   vdd  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ pre1 clocks the counter, about 12 fF
xm28  pre1     ck       o1    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ as xm27
xm29  o1       y1       vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ as xm27
xm30  pre1b    pre1     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a slow pre1b rise lets y2 finish first
xm31  pre1b    pre1     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* prescaler bit 2
xm32  h2       pre1b    vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm33  x2       ck       h2    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm34  x2       pre1b    vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm35  y2       ck       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge has half a clock
xm36  y2       x2       e2    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ y2 must fall before pre1b pulls x2 down
xm37  e2       ck       vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm36
xm38  pre2     y2       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ pre2 drives two gates
xm39  pre2     ck       o2    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm40  o2       y2       vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* counter bit 0
* Evaluate and output stacks are reversed from the prescaler to keep the
* count0b dip small when it stays high across a pre1 edge.
xm41  ha       count1b  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm42  xa       pre1     ha    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm43  xa       count1b  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm44  ya       pre1     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge has a clock or more
xm45  ya       rstb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds ya high, count0b parks low
xm46  ea       xa       vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast ya fall keeps the count0b dip small
xm47  ya       pre1     ea    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm46
xm48  count0b  ya       vdd   vdd  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ count0b carries about 10 fF
xm49  oa       pre1     vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ count0b fall times the out rising edge
xm50  count0b  ya       oa    vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ as xm49
xm51  count0   count0b  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm52  count0   count0b  vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n

* counter bit 1
xm53  hb       count0   vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm54  xb       pre1     hb    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm55  xb       count0   vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xm56  yb       pre1     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge has a clock or more
xm57  yb       rst      vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset holds yb low, count1b parks high
xm58  eb       xb       vss   vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm46
xm59  yb       pre1     eb    vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm46
xm60  count1b  yb       vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ count1b drives three gates
xm61  ob       pre1     vss   vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm60
xm62  count1b  yb       ob    vss  sky130_fd_pr__nfet_01v8  w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as xm60

* reset and first-edge mask
* armb stays high from reset until count0b first goes high, so the count0
* edge that reset leaves pending never reaches out.
xm63  rst      rstb     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xm64  rst      rstb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xm65  armb     rstb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, armb is held only in reset
xm66  armb     count0b  vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, refreshed every output cycle

* output, count0 once armed
xm67  oc       armb     vdd   vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ stack of two rises into 10 fF in about 100 ps
xm68  out      count0b  oc    vdd  sky130_fd_pr__pfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ as xm67
xm69  out      count0b  vss   vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ falling edge is not timed
xm70  out      armb     vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds out low in reset

* wiring
cw_ck       ck       vss 2f                                                                                  $ wire estimate
cw_pre1     pre1     vss 2f                                                                                  $ wire estimate
cw_pre2     pre2     vss 1f                                                                                  $ wire estimate
cw_count0b  count0b  vss 1.5f                                                                                $ wire estimate
cw_count0   count0   vss 1f                                                                                  $ wire estimate
cw_count1b  count1b  vss 1f                                                                                  $ wire estimate
.ends reif_div
