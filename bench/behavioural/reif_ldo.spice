* ----------------------------------------------------------------------------
* reif_ldo.spice   behavioural stand-in, follower with a 30 MHz pole
* ----------------------------------------------------------------------------
.subckt reif_ldo vdd vss nbias en vctrl vreg
bset  set  vss v = v(en, vss) > 0.9 ? v(vctrl, vss) : 0
rpole set  slow 1k
cpole slow vss 5.3p
efollow vreg vss slow vss 1
.ends reif_ldo
