* ------------------------------------------------------------------
* reif_window.spice   control-voltage window comparator and preset
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* comparator, out high when inp above inn
* ------------------------------------------------------------------
.subckt reif_window_comp vdd vss nbias inp inn out

* input stage
xtail tail  nbias vss  vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ half the nbias diode, 5 uA tail
xinp  diode inp   tail vss sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ lvt for headroom at 0.8 V, area for offset
xinn  first inn   tail vss sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to xinp
xload diode diode vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ lvt keeps the pair saturated at 0.95 V and 1.71 V, area for offset
xmirr first diode vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16   as=1.16   pd=8.58  ps=8.58   $ matched to xload

* hysteresis
* A small copy of the load current is added to the first-stage output while
* the output is high, which holds the state for about 1.3 mV of input, under
* a third of the vctrl step of one bank code.
xhsrc hyst1 diode vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ three in series for a 1.2 to 1.5 mV hysteresis
xhsr2 hyst2 diode hyst1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
xhsr3 hyst  diode hyst2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as above
xhsw  first second hyst vdd sky130_fd_pr__pfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum switch

* gain stage
xgain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=4    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ twice xmirr for no systematic offset
xsink second nbias vss vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 5 uA, matches xgain at balance

* output inverter
xoutp out second vdd vdd sky130_fd_pr__pfet_01v8       w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ long L limits crowbar near the trip
xoutn out second vss vss sky130_fd_pr__nfet_01v8       w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L limits crowbar near the trip

cw_first  first  vss 2f                                                                                 $ wire estimate
cw_second second vss 2f                                                                                 $ wire estimate
.ends reif_window_comp

* ------------------------------------------------------------------
* window: reference, ladder, two comparators, preset buffer
* ------------------------------------------------------------------
.subckt reif_window vdd vss nbias vctrl pre0 pre1 hi lo

* reference
* A current-mode bandgap core on vertical PNPs. The OTA holds na and nb equal,
* so the 1x and 24x emitters differ by Vt ln 24 across xr0, and xr1a and xr1b
* add a current proportional to Vbe. The sum is flat over temperature, and vref
* is that current in xr3 and xr3t, so it is set by resistor ratios and not by a
* MOS threshold. The OTA's output follows vdd through its PMOS load and xqc, so
* neither the core current nor vref moves with the supply.
xqt   qtail nbias vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ half the nbias diode, 5 uA tail
xqa   qmir  nb    qtail vss sky130_fd_pr__nfet_01v8_lvt w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58 $ lvt for headroom at 0.53 V and 125 C, area for offset
xqb   pg    na    qtail vss sky130_fd_pr__nfet_01v8_lvt w=64   l=4    ad=18.56  as=18.56  pd=128.58 ps=128.58 $ matched to xqa
xqm   qmir  qmir  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=12   ad=2.32   as=2.32   pd=16.58 ps=16.58  $ density of xpa, so pg rests near qmir
xqo   pg    qmir  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=8    l=12   ad=2.32   as=2.32   pd=16.58 ps=16.58  $ matched to xqm
xqc   pg    vdd             sky130_fd_pr__cap_mim_m3_1  w=22   l=22                                            $ 1 pF dominant pole, tied to vdd
xpa   na    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=12   ad=6.96   as=6.96   pd=48.58 ps=48.58  $ about 7 uA, area for mirror match
xpb   nb    pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=12   ad=6.96   as=6.96   pd=48.58 ps=48.58  $ matched to xpa
xpc   vref  pg    vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=12   ad=6.96   as=6.96   pd=48.58 ps=48.58  $ matched to xpa

* bipolar array
* Drawn as a 5 x 5 array with xq1 in the centre.
xq1   vss   vss   na        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ 1x emitter
xq2a  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ 24x emitter, 24 copies of xq1
xq2b  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2c  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2d  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2e  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2f  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2g  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2h  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2i  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2j  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2k  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2l  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2m  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2n  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2o  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2p  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2q  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2r  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2s  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2t  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2u  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2v  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2w  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1
xq2x  vss   vss   ne        sky130_fd_pr__pnp_05v5_W3p40L3p40                                              $ copy of xq1

* core resistors
* The core resistors are the ladder's resistor in multiples of its 38.4 um
* unit, so vref is set by length ratios. The ratio of xr1a and xr1b to xr0 sets
* the temperature slope.
* xr3t trims the level: every micron of its length moves vref by about 0.2%,
* which is 2.1 mV at vhi and 1.8 mV at vlo.
xr0   nb    ne    vss       sky130_fd_pr__res_high_po_1p41 l=115.2                                         $ three units
xr1a  na    vss   vss       sky130_fd_pr__res_high_po_1p41 l=734.4                                         $ 19.125 units
xr1b  nb    vss   vss       sky130_fd_pr__res_high_po_1p41 l=734.4                                         $ matched to xr1a
xr3   vref  vtrim vss       sky130_fd_pr__res_high_po_1p41 l=460.8                                         $ twelve units
xr3t  vtrim vss   vss       sky130_fd_pr__res_high_po_1p41 l=8.2                                           $ level trim
xcr   vref  vss             sky130_fd_pr__cap_mim_m3_1  w=45   l=45                                            $ 4 pF, a 0.5 us pole that hides the core's supply transients

cw_na   na   vss 2f                                                       $ wire estimate
cw_nb   nb   vss 2f                                                       $ wire estimate
cw_pg   pg   vss 5f                                                       $ wire estimate

* reference start-up
* Zero current is a stable state of the core. xsi lifts na until xss sees
* vref and turns the kick off.
xsu   kick  vss   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ weak pull-up, under 0.1 uA
xss   kick  vref  vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ outruns the pull-up once vref is up
xsi   vdd   kick  na    vss sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ long L, off with vref up
cw_kick kick vss 2f                                                       $ wire estimate

* ladder driver
* An OTA and a PMOS hold vfb at vref, so every tap is a fixed share of vref.
* The compensation capacitor goes to vdd, so lgate follows a supply step and
* the PMOS current does not move.
xlt   ltail nbias vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58  ps=2.58   $ half the nbias diode, 5 uA tail
xla   ldio  vfb   ltail vss sky130_fd_pr__nfet_01v8_lvt w=32   l=4    ad=9.28   as=9.28   pd=64.58 ps=64.58  $ lvt for headroom at 0.8 V, area for offset
xlb   lgate vref  ltail vss sky130_fd_pr__nfet_01v8_lvt w=32   l=4    ad=9.28   as=9.28   pd=64.58 ps=64.58  $ matched to xla
xlm   ldio  ldio  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ lvt keeps the pair saturated at 1.71 V
xlo   lgate ldio  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58  ps=4.58   $ matched to xlm
xlz   lgate lzero vss       sky130_fd_pr__res_high_po_1p41 l=20                                          $ 4.9 kOhm, a zero for 90 degrees of margin
xlc   lzero vdd             sky130_fd_pr__cap_mim_m3_1  w=45   l=45                                            $ 4 pF dominant pole, tied to vdd for supply rejection
xlp   vhi   lgate vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=11   l=2    ad=3.19   as=3.19   pd=22.58 ps=22.58  $ 5.5 times xlo for the 14 uA ladder

* ladder
* Every segment is built from one resistor unit, so the taps are exact shares
* of vfb: vlo 13/12, vmid 14/12 and vhi 15/12.
xrh1  vhi   vmid  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ 9.4 kOhm unit, 14 uA ladder, two in parallel
xrh2  vhi   vmid  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrm1  vmid  vlo   vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit, two in parallel
xrm2  vmid  vlo   vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrl1  vlo   vfb   vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit, two in parallel
xrl2  vlo   vfb   vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrb1  vfb   bot1  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit, six to vss
xrb2  bot1  bot2  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrb3  bot2  bot3  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrb4  bot3  bot4  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrb5  bot4  bot5  vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit
xrb6  bot5  vss   vss sky130_fd_pr__res_high_po_1p41 l=38.4                                                 $ unit

cw_vhi  vhi  vss 10f                                                      $ wire estimate
cw_vmid vmid vss 10f                                                      $ wire estimate
cw_vlo  vlo  vss 10f                                                      $ wire estimate
cw_vfb  vfb  vss 5f                                                       $ wire estimate
cw_vref vref vss 5f                                                       $ wire estimate

* comparators
xcmphi vdd vss nbias vctrl vhi   hi reif_window_comp
xcmplo vdd vss nbias vlo   vctrl lo reif_window_comp

* preset select inverters
xi0p pre0b pre0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ minimum, drives two gates
xi0n pre0b pre0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
xi1p pre1b pre1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      $ minimum, drives three gates
xi1n pre1b pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum

cw_pre0b pre0b vss 5f                                                     $ wire estimate
cw_pre1b pre1b vss 5f                                                     $ wire estimate

* preset target select
* The selected tap drives only the buffer input, so the ladder carries no
* preset current. pre1 low selects vmid, also while released, so the buffer
* already sits at vmid when a preset starts. pre1 high selects vhi on pre0
* and vlo on pre0b. The PMOS are LVT because a core PMOS passes almost
* nothing near 0.9 V at ss, -40 C.
xman  vmid    pre1b target vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ no current, minimum
xmap  vmid    pre1  target vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ 12 kOhm at 0.92 V, ss, -40 C
xhan  vhi     pre0  hmid   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xman
xhap  vhi     pre0b hmid   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as xmap
xhbn  hmid    pre1  target vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xman
xhbp  hmid    pre1b target vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as xmap
xlan  vlo     pre0b lmid   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xman
xlap  vlo     pre0  lmid   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as xmap
xlbn  lmid    pre1  target vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as xman
xlbp  lmid    pre1b target vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ as xmap

cw_target target vss 5f                                                   $ wire estimate

* preset enable
* drive is high on any code but 00 and idle is its complement. idle follows
* drive, so the NMOS of every select open before the PMOS at release.
xnap  nora    pre0  vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum, series pair
xnbp  rest    pre1  nora  vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum
xnan  rest    pre0  vss   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xnbn  rest    pre1  vss   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xdrp  drive   rest  vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum, drives six gates
xdrn  drive   rest  vss   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xidp  idle    drive vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ minimum, drives five gates
xidn  idle    drive vss   vss sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum

cw_rest  rest  vss 2f                                                     $ wire estimate
cw_idle  idle  vss 5f                                                     $ wire estimate
cw_drive drive vss 5f                                                     $ wire estimate

* preset buffer
* A two-stage Miller OTA. During a preset its feedback and its Miller
* capacitor are both taken from vctrl, behind the output switch. The output
* stage then works as a current source into the filter, so the switch adds
* neither a pole with C2 nor a source resistance. Released, both are taken
* from pout, which rests at the target, and the switch is open.
xbt   btail   nbias vss   vss sky130_fd_pr__nfet_01v8     w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ half the nbias diode, 5 uA, sets the bandwidth with xbc
xbf   bdio    fb    btail vss sky130_fd_pr__nfet_01v8_lvt w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ lvt for headroom at vlo, small so its gate kicks the taps little
xbr   bone    target btail vss sky130_fd_pr__nfet_01v8_lvt w=4   l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched to xbf
xbd   bdio    bdio  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 2.5 uA, long for gain
xbm   bone    bdio  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ matched to xbd
xbo   pout    bone  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=16   l=1    ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 16 times the density of xbm, sources the cold preset
xbs   pout    nbias vss   vss sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 40 uA, over twice the largest downward step's 16 uA
xbc   bone    cmp             sky130_fd_pr__cap_mim_m3_1  w=16   l=16                                             $ 0.5 pF Miller capacitor

cw_bone  bone  vss 5f                                                     $ wire estimate
cw_fb    fb    vss 5f                                                     $ wire estimate
cw_cmp   cmp   vss 5f                                                     $ wire estimate

* feedback and Miller select
* LVT PMOS pass near 0.9 V, where a core NMOS and PMOS at ss, -40 C do not.
* The resistance of xcvp in series with xbc is the Miller zero.
xfvn  fb      drive vctrl vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ gate load only, minimum
xfvp  fb      idle  vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, charge at release
xfon  fb      idle  pout  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xfop  fb      drive pout  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xcvn  cmp     drive vctrl vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ carries xbc from 0 V in the cold preset
xcvp  cmp     idle  vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 25 kOhm at 0.92 V, ss, -40 C, at 0.42 um the crossover reached 40 MHz
xcon  cmp     idle  pout  vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xcop  cmp     drive pout  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as xcvp

* preset output switch
* Only the output stage's drain current passes here, so the switch is sized
* for the charge it leaves on vctrl at release and not for resistance.
xson  pout    drive vctrl vss sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ lvt, 21 kOhm at 0.92 V, ss, -40 C and 1.9 kOhm at tt
xsop  pout    idle  vctrl vdd sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ passes the cold preset's current once pout is high

cw_pout pout vss 10f                                                      $ wire estimate
.ends reif_window
