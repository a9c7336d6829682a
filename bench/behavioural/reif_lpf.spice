* ----------------------------------------------------------------------------
* reif_lpf.spice   behavioural stand-in, ideal filter
* ----------------------------------------------------------------------------
.subckt reif_lpf vctrl vss
r1  vctrl zero 16k
c1  zero  vss  50p
c2  vctrl vss  0.6p
.ends reif_lpf
