* reif_window_offset   comparator input offset from kit mismatch
.include header.spice

* ------------------------------------------------------------------
* reif_window_offset.spice   comparator offset spread at 0.90 and 0.99 V
* ------------------------------------------------------------------

* Mismatch is switched on here. The header fixes the seed, so the samples repeat.
.param MC_MM_SWITCH=1

vdd   vdd  0 {vdd}
ibias vdd  nbias 10u
xdio  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vref  ref  0 0.9

* A transient ramp is used because the latching comparators upset a DC sweep.
vin   inp  0 pwl(0 0.87 2u 0.87 62u 0.93)

* samples at 0.90 V
xc1 vdd 0 nbias inp ref out1 reif_window_comp
xc2 vdd 0 nbias inp ref out2 reif_window_comp
xc3 vdd 0 nbias inp ref out3 reif_window_comp
xc4 vdd 0 nbias inp ref out4 reif_window_comp
xc5 vdd 0 nbias inp ref out5 reif_window_comp
xc6 vdd 0 nbias inp ref out6 reif_window_comp
xc7 vdd 0 nbias inp ref out7 reif_window_comp
xc8 vdd 0 nbias inp ref out8 reif_window_comp
xc9 vdd 0 nbias inp ref out9 reif_window_comp
xc10 vdd 0 nbias inp ref out10 reif_window_comp
xc11 vdd 0 nbias inp ref out11 reif_window_comp
xc12 vdd 0 nbias inp ref out12 reif_window_comp
xc13 vdd 0 nbias inp ref out13 reif_window_comp
xc14 vdd 0 nbias inp ref out14 reif_window_comp
xc15 vdd 0 nbias inp ref out15 reif_window_comp
xc16 vdd 0 nbias inp ref out16 reif_window_comp
xc17 vdd 0 nbias inp ref out17 reif_window_comp
xc18 vdd 0 nbias inp ref out18 reif_window_comp
xc19 vdd 0 nbias inp ref out19 reif_window_comp
xc20 vdd 0 nbias inp ref out20 reif_window_comp
xc21 vdd 0 nbias inp ref out21 reif_window_comp
xc22 vdd 0 nbias inp ref out22 reif_window_comp
xc23 vdd 0 nbias inp ref out23 reif_window_comp
xc24 vdd 0 nbias inp ref out24 reif_window_comp
xc25 vdd 0 nbias inp ref out25 reif_window_comp
xc26 vdd 0 nbias inp ref out26 reif_window_comp
xc27 vdd 0 nbias inp ref out27 reif_window_comp
xc28 vdd 0 nbias inp ref out28 reif_window_comp
xc29 vdd 0 nbias inp ref out29 reif_window_comp
xc30 vdd 0 nbias inp ref out30 reif_window_comp
xc31 vdd 0 nbias inp ref out31 reif_window_comp
xc32 vdd 0 nbias inp ref out32 reif_window_comp
xc33 vdd 0 nbias inp ref out33 reif_window_comp
xc34 vdd 0 nbias inp ref out34 reif_window_comp
xc35 vdd 0 nbias inp ref out35 reif_window_comp
xc36 vdd 0 nbias inp ref out36 reif_window_comp
xc37 vdd 0 nbias inp ref out37 reif_window_comp
xc38 vdd 0 nbias inp ref out38 reif_window_comp
xc39 vdd 0 nbias inp ref out39 reif_window_comp
xc40 vdd 0 nbias inp ref out40 reif_window_comp


* samples at 0.99 V, the vhi level
vref2 ref2 0 0.99
vin2  inp2 0 pwl(0 0.96 2u 0.96 62u 1.02)
xd1 vdd 0 nbias inp2 ref2 outd1 reif_window_comp
xd2 vdd 0 nbias inp2 ref2 outd2 reif_window_comp
xd3 vdd 0 nbias inp2 ref2 outd3 reif_window_comp
xd4 vdd 0 nbias inp2 ref2 outd4 reif_window_comp
xd5 vdd 0 nbias inp2 ref2 outd5 reif_window_comp
xd6 vdd 0 nbias inp2 ref2 outd6 reif_window_comp
xd7 vdd 0 nbias inp2 ref2 outd7 reif_window_comp
xd8 vdd 0 nbias inp2 ref2 outd8 reif_window_comp
xd9 vdd 0 nbias inp2 ref2 outd9 reif_window_comp
xd10 vdd 0 nbias inp2 ref2 outd10 reif_window_comp
xd11 vdd 0 nbias inp2 ref2 outd11 reif_window_comp
xd12 vdd 0 nbias inp2 ref2 outd12 reif_window_comp
xd13 vdd 0 nbias inp2 ref2 outd13 reif_window_comp
xd14 vdd 0 nbias inp2 ref2 outd14 reif_window_comp
xd15 vdd 0 nbias inp2 ref2 outd15 reif_window_comp
xd16 vdd 0 nbias inp2 ref2 outd16 reif_window_comp
xd17 vdd 0 nbias inp2 ref2 outd17 reif_window_comp
xd18 vdd 0 nbias inp2 ref2 outd18 reif_window_comp
xd19 vdd 0 nbias inp2 ref2 outd19 reif_window_comp
xd20 vdd 0 nbias inp2 ref2 outd20 reif_window_comp
xd21 vdd 0 nbias inp2 ref2 outd21 reif_window_comp
xd22 vdd 0 nbias inp2 ref2 outd22 reif_window_comp
xd23 vdd 0 nbias inp2 ref2 outd23 reif_window_comp
xd24 vdd 0 nbias inp2 ref2 outd24 reif_window_comp
xd25 vdd 0 nbias inp2 ref2 outd25 reif_window_comp
xd26 vdd 0 nbias inp2 ref2 outd26 reif_window_comp
xd27 vdd 0 nbias inp2 ref2 outd27 reif_window_comp
xd28 vdd 0 nbias inp2 ref2 outd28 reif_window_comp
xd29 vdd 0 nbias inp2 ref2 outd29 reif_window_comp
xd30 vdd 0 nbias inp2 ref2 outd30 reif_window_comp
xd31 vdd 0 nbias inp2 ref2 outd31 reif_window_comp
xd32 vdd 0 nbias inp2 ref2 outd32 reif_window_comp
xd33 vdd 0 nbias inp2 ref2 outd33 reif_window_comp
xd34 vdd 0 nbias inp2 ref2 outd34 reif_window_comp
xd35 vdd 0 nbias inp2 ref2 outd35 reif_window_comp
xd36 vdd 0 nbias inp2 ref2 outd36 reif_window_comp
xd37 vdd 0 nbias inp2 ref2 outd37 reif_window_comp
xd38 vdd 0 nbias inp2 ref2 outd38 reif_window_comp
xd39 vdd 0 nbias inp2 ref2 outd39 reif_window_comp
xd40 vdd 0 nbias inp2 ref2 outd40 reif_window_comp
.control
tran 20n 62u 0 50n
let trips = vector(40)
meas tran trip1 find v(inp) when v(out1)=0.9 rise=1
let trips[0] = trip1 - 0.9
meas tran trip2 find v(inp) when v(out2)=0.9 rise=1
let trips[1] = trip2 - 0.9
meas tran trip3 find v(inp) when v(out3)=0.9 rise=1
let trips[2] = trip3 - 0.9
meas tran trip4 find v(inp) when v(out4)=0.9 rise=1
let trips[3] = trip4 - 0.9
meas tran trip5 find v(inp) when v(out5)=0.9 rise=1
let trips[4] = trip5 - 0.9
meas tran trip6 find v(inp) when v(out6)=0.9 rise=1
let trips[5] = trip6 - 0.9
meas tran trip7 find v(inp) when v(out7)=0.9 rise=1
let trips[6] = trip7 - 0.9
meas tran trip8 find v(inp) when v(out8)=0.9 rise=1
let trips[7] = trip8 - 0.9
meas tran trip9 find v(inp) when v(out9)=0.9 rise=1
let trips[8] = trip9 - 0.9
meas tran trip10 find v(inp) when v(out10)=0.9 rise=1
let trips[9] = trip10 - 0.9
meas tran trip11 find v(inp) when v(out11)=0.9 rise=1
let trips[10] = trip11 - 0.9
meas tran trip12 find v(inp) when v(out12)=0.9 rise=1
let trips[11] = trip12 - 0.9
meas tran trip13 find v(inp) when v(out13)=0.9 rise=1
let trips[12] = trip13 - 0.9
meas tran trip14 find v(inp) when v(out14)=0.9 rise=1
let trips[13] = trip14 - 0.9
meas tran trip15 find v(inp) when v(out15)=0.9 rise=1
let trips[14] = trip15 - 0.9
meas tran trip16 find v(inp) when v(out16)=0.9 rise=1
let trips[15] = trip16 - 0.9
meas tran trip17 find v(inp) when v(out17)=0.9 rise=1
let trips[16] = trip17 - 0.9
meas tran trip18 find v(inp) when v(out18)=0.9 rise=1
let trips[17] = trip18 - 0.9
meas tran trip19 find v(inp) when v(out19)=0.9 rise=1
let trips[18] = trip19 - 0.9
meas tran trip20 find v(inp) when v(out20)=0.9 rise=1
let trips[19] = trip20 - 0.9
meas tran trip21 find v(inp) when v(out21)=0.9 rise=1
let trips[20] = trip21 - 0.9
meas tran trip22 find v(inp) when v(out22)=0.9 rise=1
let trips[21] = trip22 - 0.9
meas tran trip23 find v(inp) when v(out23)=0.9 rise=1
let trips[22] = trip23 - 0.9
meas tran trip24 find v(inp) when v(out24)=0.9 rise=1
let trips[23] = trip24 - 0.9
meas tran trip25 find v(inp) when v(out25)=0.9 rise=1
let trips[24] = trip25 - 0.9
meas tran trip26 find v(inp) when v(out26)=0.9 rise=1
let trips[25] = trip26 - 0.9
meas tran trip27 find v(inp) when v(out27)=0.9 rise=1
let trips[26] = trip27 - 0.9
meas tran trip28 find v(inp) when v(out28)=0.9 rise=1
let trips[27] = trip28 - 0.9
meas tran trip29 find v(inp) when v(out29)=0.9 rise=1
let trips[28] = trip29 - 0.9
meas tran trip30 find v(inp) when v(out30)=0.9 rise=1
let trips[29] = trip30 - 0.9
meas tran trip31 find v(inp) when v(out31)=0.9 rise=1
let trips[30] = trip31 - 0.9
meas tran trip32 find v(inp) when v(out32)=0.9 rise=1
let trips[31] = trip32 - 0.9
meas tran trip33 find v(inp) when v(out33)=0.9 rise=1
let trips[32] = trip33 - 0.9
meas tran trip34 find v(inp) when v(out34)=0.9 rise=1
let trips[33] = trip34 - 0.9
meas tran trip35 find v(inp) when v(out35)=0.9 rise=1
let trips[34] = trip35 - 0.9
meas tran trip36 find v(inp) when v(out36)=0.9 rise=1
let trips[35] = trip36 - 0.9
meas tran trip37 find v(inp) when v(out37)=0.9 rise=1
let trips[36] = trip37 - 0.9
meas tran trip38 find v(inp) when v(out38)=0.9 rise=1
let trips[37] = trip38 - 0.9
meas tran trip39 find v(inp) when v(out39)=0.9 rise=1
let trips[38] = trip39 - 0.9
meas tran trip40 find v(inp) when v(out40)=0.9 rise=1
let trips[39] = trip40 - 0.9
let offset_mean = mean(trips)
let offset_sigma = sqrt(mean((trips - offset_mean)^2))
let offset_max = vecmax(abs(trips))
print offset_mean offset_sigma offset_max

let trips_hi = vector(40)
meas tran tripd1 find v(inp2) when v(outd1)=0.9 rise=1
let trips_hi[0] = tripd1 - 0.99
meas tran tripd2 find v(inp2) when v(outd2)=0.9 rise=1
let trips_hi[1] = tripd2 - 0.99
meas tran tripd3 find v(inp2) when v(outd3)=0.9 rise=1
let trips_hi[2] = tripd3 - 0.99
meas tran tripd4 find v(inp2) when v(outd4)=0.9 rise=1
let trips_hi[3] = tripd4 - 0.99
meas tran tripd5 find v(inp2) when v(outd5)=0.9 rise=1
let trips_hi[4] = tripd5 - 0.99
meas tran tripd6 find v(inp2) when v(outd6)=0.9 rise=1
let trips_hi[5] = tripd6 - 0.99
meas tran tripd7 find v(inp2) when v(outd7)=0.9 rise=1
let trips_hi[6] = tripd7 - 0.99
meas tran tripd8 find v(inp2) when v(outd8)=0.9 rise=1
let trips_hi[7] = tripd8 - 0.99
meas tran tripd9 find v(inp2) when v(outd9)=0.9 rise=1
let trips_hi[8] = tripd9 - 0.99
meas tran tripd10 find v(inp2) when v(outd10)=0.9 rise=1
let trips_hi[9] = tripd10 - 0.99
meas tran tripd11 find v(inp2) when v(outd11)=0.9 rise=1
let trips_hi[10] = tripd11 - 0.99
meas tran tripd12 find v(inp2) when v(outd12)=0.9 rise=1
let trips_hi[11] = tripd12 - 0.99
meas tran tripd13 find v(inp2) when v(outd13)=0.9 rise=1
let trips_hi[12] = tripd13 - 0.99
meas tran tripd14 find v(inp2) when v(outd14)=0.9 rise=1
let trips_hi[13] = tripd14 - 0.99
meas tran tripd15 find v(inp2) when v(outd15)=0.9 rise=1
let trips_hi[14] = tripd15 - 0.99
meas tran tripd16 find v(inp2) when v(outd16)=0.9 rise=1
let trips_hi[15] = tripd16 - 0.99
meas tran tripd17 find v(inp2) when v(outd17)=0.9 rise=1
let trips_hi[16] = tripd17 - 0.99
meas tran tripd18 find v(inp2) when v(outd18)=0.9 rise=1
let trips_hi[17] = tripd18 - 0.99
meas tran tripd19 find v(inp2) when v(outd19)=0.9 rise=1
let trips_hi[18] = tripd19 - 0.99
meas tran tripd20 find v(inp2) when v(outd20)=0.9 rise=1
let trips_hi[19] = tripd20 - 0.99
meas tran tripd21 find v(inp2) when v(outd21)=0.9 rise=1
let trips_hi[20] = tripd21 - 0.99
meas tran tripd22 find v(inp2) when v(outd22)=0.9 rise=1
let trips_hi[21] = tripd22 - 0.99
meas tran tripd23 find v(inp2) when v(outd23)=0.9 rise=1
let trips_hi[22] = tripd23 - 0.99
meas tran tripd24 find v(inp2) when v(outd24)=0.9 rise=1
let trips_hi[23] = tripd24 - 0.99
meas tran tripd25 find v(inp2) when v(outd25)=0.9 rise=1
let trips_hi[24] = tripd25 - 0.99
meas tran tripd26 find v(inp2) when v(outd26)=0.9 rise=1
let trips_hi[25] = tripd26 - 0.99
meas tran tripd27 find v(inp2) when v(outd27)=0.9 rise=1
let trips_hi[26] = tripd27 - 0.99
meas tran tripd28 find v(inp2) when v(outd28)=0.9 rise=1
let trips_hi[27] = tripd28 - 0.99
meas tran tripd29 find v(inp2) when v(outd29)=0.9 rise=1
let trips_hi[28] = tripd29 - 0.99
meas tran tripd30 find v(inp2) when v(outd30)=0.9 rise=1
let trips_hi[29] = tripd30 - 0.99
meas tran tripd31 find v(inp2) when v(outd31)=0.9 rise=1
let trips_hi[30] = tripd31 - 0.99
meas tran tripd32 find v(inp2) when v(outd32)=0.9 rise=1
let trips_hi[31] = tripd32 - 0.99
meas tran tripd33 find v(inp2) when v(outd33)=0.9 rise=1
let trips_hi[32] = tripd33 - 0.99
meas tran tripd34 find v(inp2) when v(outd34)=0.9 rise=1
let trips_hi[33] = tripd34 - 0.99
meas tran tripd35 find v(inp2) when v(outd35)=0.9 rise=1
let trips_hi[34] = tripd35 - 0.99
meas tran tripd36 find v(inp2) when v(outd36)=0.9 rise=1
let trips_hi[35] = tripd36 - 0.99
meas tran tripd37 find v(inp2) when v(outd37)=0.9 rise=1
let trips_hi[36] = tripd37 - 0.99
meas tran tripd38 find v(inp2) when v(outd38)=0.9 rise=1
let trips_hi[37] = tripd38 - 0.99
meas tran tripd39 find v(inp2) when v(outd39)=0.9 rise=1
let trips_hi[38] = tripd39 - 0.99
meas tran tripd40 find v(inp2) when v(outd40)=0.9 rise=1
let trips_hi[39] = tripd40 - 0.99
let offset_hi_mean = mean(trips_hi)
let offset_hi_sigma = sqrt(mean((trips_hi - offset_hi_mean)^2))
let offset_hi_max = vecmax(abs(trips_hi))
print offset_hi_mean offset_hi_sigma offset_hi_max
.endc
.end
