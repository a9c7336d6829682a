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
xm01  n01  vreg    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=180   l=0.15 ad=52.2   as=52.2   pd=360.58 ps=360.58 $ tied on so every segment has the same stack
xn01  out  in      n01  vss  sky130_fd_pr__nfet_01v8_lvt w=30    l=0.15 ad=8.7    as=8.7    pd=60.58  ps=60.58  $ two segments merged
xq01  p01  vss     vreg vreg sky130_fd_pr__pfet_01v8_lvt w=300   l=0.35 ad=87     as=87     pd=600.58 ps=600.58 $ tied on so every segment has the same stack
xp01  out  in      p01  vreg sky130_fd_pr__pfet_01v8_lvt w=30    l=0.35 ad=8.7    as=8.7    pd=60.58  ps=60.58  $ two segments merged

* segment 2
xm2   n2   en0     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=45    l=0.15 ad=13.05  as=13.05  pd=90.58  ps=90.58  $ six times the input, 12% faster than three at ss
xn2   out  in      n2   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ 2.5 times 3 um, the nfet inputs carry 84% of the ring's mismatch
xq2   p2   en0b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=150   l=0.35 ad=43.5   as=43.5   pd=300.58 ps=300.58 $ ten times the input, the pfet stack is the slow one
xp2   out  in      p2   vreg sky130_fd_pr__pfet_01v8_lvt w=15    l=0.35 ad=4.35   as=4.35   pd=30.58  ps=30.58  $ 1.25 times 12 um, 10% of the mismatch, wider costs speed and current

* segment 3
xm3   n3   en1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=45    l=0.15 ad=13.05  as=13.05  pd=90.58  ps=90.58  $ same as segment 2
xn3   out  in      n3   vss  sky130_fd_pr__nfet_01v8_lvt w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ same as segment 2
xq3   p3   en1b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=150   l=0.35 ad=43.5   as=43.5   pd=300.58 ps=300.58 $ same as segment 2
xp3   out  in      p3   vreg sky130_fd_pr__pfet_01v8_lvt w=15    l=0.35 ad=4.35   as=4.35   pd=30.58  ps=30.58  $ same as segment 2
.ends reif_osc_fwd

* The latch pfets are 0.7 of the forward pfets. The latch nfets are twice
* their former 4.2 um for matching, 1.12 of the forward nfets. At a ratio of
* 0.5 or less the ring can rest in the static state with a equal to c, and a
* stronger latch only slows it (0.9 was 12% slower at ss).

* ==================================================================
* latch inverter, four segments
* ==================================================================
.subckt reif_osc_latch in out vreg vss en0 en0b en1 en1b

* segments 0 and 1
xm01  n01  vreg    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=100.8 l=0.15 ad=29.232 as=29.232 pd=202.18 ps=202.18 $ tied on so every segment has the same stack
xn01  out  in      n01  vss  sky130_fd_pr__nfet_01v8_lvt w=16.8  l=0.15 ad=4.872  as=4.872  pd=34.18  ps=34.18  $ two segments merged
xq01  p01  vss     vreg vreg sky130_fd_pr__pfet_01v8_lvt w=210   l=0.35 ad=60.9   as=60.9   pd=420.58 ps=420.58 $ tied on so every segment has the same stack
xp01  out  in      p01  vreg sky130_fd_pr__pfet_01v8_lvt w=21    l=0.35 ad=6.09   as=6.09   pd=42.58  ps=42.58  $ two segments merged

* segment 2
xm2   n2   en0     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=50.4  l=0.15 ad=14.616 as=14.616 pd=101.38 ps=101.38 $ six times the input
xn2   out  in      n2   vss  sky130_fd_pr__nfet_01v8_lvt w=8.4   l=0.15 ad=2.436  as=2.436  pd=17.38  ps=17.38  $ twice 4.2 um for area, 6% of the mismatch
xq2   p2   en0b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=105   l=0.35 ad=30.45  as=30.45  pd=210.58 ps=210.58 $ ten times the input
xp2   out  in      p2   vreg sky130_fd_pr__pfet_01v8_lvt w=10.5  l=0.35 ad=3.045  as=3.045  pd=21.58  ps=21.58  $ 1.25 times 8.4 um, 0.7 of the forward pfet

* segment 3
xm3   n3   en1     vss  vss  sky130_fd_pr__nfet_01v8_lvt w=50.4  l=0.15 ad=14.616 as=14.616 pd=101.38 ps=101.38 $ same as segment 2
xn3   out  in      n3   vss  sky130_fd_pr__nfet_01v8_lvt w=8.4   l=0.15 ad=2.436  as=2.436  pd=17.38  ps=17.38  $ same as segment 2
xq3   p3   en1b    vreg vreg sky130_fd_pr__pfet_01v8_lvt w=105   l=0.35 ad=30.45  as=30.45  pd=210.58 ps=210.58 $ same as segment 2
xp3   out  in      p3   vreg sky130_fd_pr__pfet_01v8_lvt w=10.5  l=0.35 ad=3.045  as=3.045  pd=21.58  ps=21.58  $ same as segment 2
.ends reif_osc_latch

* ==================================================================
* band bank, one ring net
* ==================================================================
.subckt reif_osc_bank net vss band0 band1 band2 band3 band4

xc0   net  s0      sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 m=1                                                $ unit about 11.8 fF, 1.6 times the area for matching
xs0   s0   band0   vss  vss  sky130_fd_pr__nfet_01v8     w=1.6   l=0.15 ad=0.464  as=0.464  pd=3.78   ps=3.78  $ about 510 Ohm on, same R*C and Q as the 1.8 um unit
xc1   net  s1      sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 m=2                                                $ 2 units
xs1   s1   band1   vss  vss  sky130_fd_pr__nfet_01v8     w=3.2   l=0.15 ad=0.928  as=0.928  pd=6.98   ps=6.98  $ 2 units, same R*C as bit 0
xc2   net  s2      sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 m=4                                                $ 4 units
xs2   s2   band2   vss  vss  sky130_fd_pr__nfet_01v8     w=6.4   l=0.15 ad=1.856  as=1.856  pd=13.38  ps=13.38 $ 4 units, same R*C as bit 0
xc3   net  s3      sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 m=8                                                $ 8 units
xs3   s3   band3   vss  vss  sky130_fd_pr__nfet_01v8     w=12.8  l=0.15 ad=3.712  as=3.712  pd=26.18  ps=26.18 $ 8 units, same R*C as bit 0
xc4   net  s4      sky130_fd_pr__cap_mim_m3_1 w=2.28 l=2.28 m=16                                               $ 16 units
xs4   s4   band4   vss  vss  sky130_fd_pr__nfet_01v8     w=25.6  l=0.15 ad=7.424  as=7.424  pd=51.78  ps=51.78 $ 16 units, same R*C as bit 0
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
