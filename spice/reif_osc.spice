* ------------------------------------------------------------------
* reif_osc.spice   two-stage quadrature ring, segmented, banked
* ------------------------------------------------------------------

* Enable devices sit at the rails, so a disabled segment leaves only the
* input drains on the ring net and is cut from both rails.

* ==================================================================
* forward inverter, four segments
* ==================================================================
.subckt reif_osc_fwd in out vreg vss en0 en0b en1 en1b

* segments 0 and 1
xm01  n01  vreg    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=72    l=0.15 ad=20.88  as=20.88  pd=144.58 ps=144.58 $ tied on so every segment has the same stack
xn01  out  in      n01  vss  sky130_fd_pr__nfet_01v8_lvt w=12    l=0.15 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ two segments merged
xq01  p01  vss     vreg vreg sky130_fd_pr__pfet_01v8_lvt w=240   l=0.35 ad=69.6   as=69.6   pd=480.58 ps=480.58 $ tied on so every segment has the same stack
xp01  out  in      p01  vreg sky130_fd_pr__pfet_01v8_lvt w=24    l=0.35 ad=6.96   as=6.96   pd=48.58  ps=48.58  $ two segments merged

* segment 2
xm2   n2   en0     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=36    l=0.15 ad=10.44  as=10.44  pd=72.58  ps=72.58  $ six times the input, 12% faster than three at ss
xn2   out  in      n2   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ min L, 0.3 costs 22% of the speed at 0.9 V
xq2   p2   en0b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=120   l=0.35 ad=34.8   as=34.8   pd=240.58 ps=240.58 $ ten times the input, the pfet stack is the slow one
xp2   out  in      p2   vreg sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ min L, twice the nfet for hole mobility

* segment 3
xm3   n3   en1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=36    l=0.15 ad=10.44  as=10.44  pd=72.58  ps=72.58  $ same as segment 2
xn3   out  in      n3   vss  sky130_fd_pr__nfet_01v8_lvt w=6     l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58  $ same as segment 2
xq3   p3   en1b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=120   l=0.35 ad=34.8   as=34.8   pd=240.58 ps=240.58 $ same as segment 2
xp3   out  in      p3   vreg sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35 ad=3.48   as=3.48   pd=24.58  ps=24.58  $ same as segment 2
.ends reif_osc_fwd

* The latch is 0.7 of the forward width. At 0.5 or less the ring can rest
* in the static state with a equal to c, and a stronger latch only slows it
* (0.9 was 12% slower at ss).

* ==================================================================
* latch inverter, four segments
* ==================================================================
.subckt reif_osc_latch in out vreg vss en0 en0b en1 en1b

* segments 0 and 1
xm01  n01  vreg    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=50.4  l=0.15 ad=14.616 as=14.616 pd=101.38 ps=101.38 $ tied on so every segment has the same stack
xn01  out  in      n01  vss  sky130_fd_pr__nfet_01v8_lvt w=8.4   l=0.15 ad=2.436  as=2.436  pd=17.38  ps=17.38  $ two segments merged
xq01  p01  vss     vreg vreg sky130_fd_pr__pfet_01v8_lvt w=168   l=0.35 ad=48.72  as=48.72  pd=336.58 ps=336.58 $ tied on so every segment has the same stack
xp01  out  in      p01  vreg sky130_fd_pr__pfet_01v8_lvt w=16.8  l=0.35 ad=4.872  as=4.872  pd=34.18  ps=34.18  $ two segments merged

* segment 2
xm2   n2   en0     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=25.2  l=0.15 ad=7.308  as=7.308  pd=50.98  ps=50.98  $ 0.7 of forward
xn2   out  in      n2   vss  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   $ 0.7 of forward
xq2   p2   en0b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=84    l=0.35 ad=24.36  as=24.36  pd=168.58 ps=168.58 $ 0.7 of forward
xp2   out  in      p2   vreg sky130_fd_pr__pfet_01v8_lvt w=8.4   l=0.35 ad=2.436  as=2.436  pd=17.38  ps=17.38  $ 0.7 of forward

* segment 3
xm3   n3   en1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=25.2  l=0.15 ad=7.308  as=7.308  pd=50.98  ps=50.98  $ same as segment 2
xn3   out  in      n3   vss  sky130_fd_pr__nfet_01v8_lvt w=4.2   l=0.15 ad=1.218  as=1.218  pd=8.98   ps=8.98   $ same as segment 2
xq3   p3   en1b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=84    l=0.35 ad=24.36  as=24.36  pd=168.58 ps=168.58 $ same as segment 2
xp3   out  in      p3   vreg sky130_fd_pr__pfet_01v8_lvt w=8.4   l=0.35 ad=2.436  as=2.436  pd=17.38  ps=17.38  $ same as segment 2
.ends reif_osc_latch

* ==================================================================
* band bank, one ring net
* ==================================================================
.subckt reif_osc_bank net vss band0 band1 band2 band3 band4

xc0   net  s0      sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=1                                           $ unit 7.6 fF, 2.3% of the net at band 0 at ss
xs0   s0   band0   vss  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 820 Ohm on, Q about 33 at 700 MHz
xc1   net  s1      sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=2                                           $ 2 units
xs1   s1   band1   vss  vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2 units, same R*C as bit 0
xc2   net  s2      sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=4                                           $ 4 units
xs2   s2   band2   vss  vss  sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 4 units, same R*C as bit 0
xc3   net  s3      sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=8                                           $ 8 units
xs3   s3   band3   vss  vss  sky130_fd_pr__nfet_01v8     w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 8 units, same R*C as bit 0
xc4   net  s4      sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8 m=16                                          $ 16 units
xs4   s4   band4   vss  vss  sky130_fd_pr__nfet_01v8     w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 16 units, same R*C as bit 0
.ends reif_osc_bank

* ==================================================================
* ring
* ==================================================================
.subckt reif_osc vreg vss a b c d band0 band1 band2 band3 band4 coarse0 coarse1

* enable levels
* The second inverter brings coarse down to the vreg level, so switched
* segments see the same gate drive as the tied-on pair.
xib0  en0b coarse0 vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static level, slow edges are harmless
xjb0  en0b coarse0 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ static
xie0  en0  en0b    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static
xje0  en0  en0b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ static
xib1  en1b coarse1 vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static level, slow edges are harmless
xjb1  en1b coarse1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ static
xie1  en1  en1b    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static
xje1  en1  en1b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ static

* forward ring
* Running the inverters a to d to c to b makes b lag a by 90 degrees.
xfad  a d vreg vss en0 en0b en1 en1b reif_osc_fwd
xfdc  d c vreg vss en0 en0b en1 en1b reif_osc_fwd
xfcb  c b vreg vss en0 en0b en1 en1b reif_osc_fwd
xfba  b a vreg vss en0 en0b en1 en1b reif_osc_fwd

* diagonal latches
xlac  a c vreg vss en0 en0b en1 en1b reif_osc_latch
xlca  c a vreg vss en0 en0b en1 en1b reif_osc_latch
xlbd  b d vreg vss en0 en0b en1 en1b reif_osc_latch
xldb  d b vreg vss en0 en0b en1 en1b reif_osc_latch

* band banks
xbanka a vss band0 band1 band2 band3 band4 reif_osc_bank
xbankb b vss band0 band1 band2 band3 band4 reif_osc_bank
xbankc c vss band0 band1 band2 band3 band4 reif_osc_bank
xbankd d vss band0 band1 band2 band3 band4 reif_osc_bank

* start hold
* From the regulator's enable every net settles at the inverters' trip point,
* where the ring grows too slowly at ss and -40 C to start on round-off.
* holdb follows vreg through xrh and xch (45 ns at tt), so hold pulls a low
* while vreg rises and lets go once it has settled. b, c and d each carry the
* same nfet held off, so every net has the same load.
xch   holdb vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1                                                       $ 102 fF
xrh   holdb vreg    vss  sky130_fd_pr__res_xhigh_po_0p35 l=60                                                    $ 442 kOhm at tt, half of it left coarse 0 unstarted at ss and -40 C
xih   hold  holdb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ static level
xjh   hold  holdb   vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ static level
xha   a     hold    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2 um started as soon as 4 um
xhb   b     vss     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load of xha, off
xhc   c     vss     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load of xha, off
xhd   d     vss     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ load of xha, off
.ends reif_osc
