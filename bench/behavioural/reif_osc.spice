* ----------------------------------------------------------------------------
* reif_osc.spice   behavioural stand-in, quadrature oscillator
* ----------------------------------------------------------------------------
* A two-integrator oscillator keeps its states near 1, so the phase never grows
* into a large node voltage that would loosen the error control.
.subckt reif_osc vreg vss a b c d band0 band1 band2 band3 band4 coarse0 coarse1
.param fcentre = 490e6 kvco_share = 1.67
bfreq hz vss v = fcentre * (2 + (v(coarse0, vss) > 0.9) + (v(coarse1, vss) > 0.9)) / 3
+ * (1.7 - 0.7 / 31 * ((v(band0, vss) > 0.9) + 2 * (v(band1, vss) > 0.9) + 4 * (v(band2, vss) > 0.9)
+ + 8 * (v(band3, vss) > 0.9) + 16 * (v(band4, vss) > 0.9))) / 1.2935
+ * (1 + kvco_share * (v(vreg, vss) - 0.9))
rhz hz vss 1meg

* phase states
bx vss x i = (time > 0) * (-6.2832 * v(hz, vss) * v(y, vss) + 1e8 * (1 - v(x, vss)^2 - v(y, vss)^2) * v(x, vss))
by vss y i = (time > 0) * ( 6.2832 * v(hz, vss) * v(x, vss) + 1e8 * (1 - v(x, vss)^2 - v(y, vss)^2) * v(y, vss))
cx x vss 1
cy y vss 1
vone one vss 1
rx x one 1e12
ry y vss 1e12

* four nets and the ring current
ba a vss v = v(vreg, vss) * (0.5 + 0.5 * tanh(4 * v(x, vss)))
bb b vss v = v(vreg, vss) * (0.5 + 0.5 * tanh(4 * v(y, vss)))
bc c vss v = v(vreg, vss) * (0.5 - 0.5 * tanh(4 * v(x, vss)))
bd d vss v = v(vreg, vss) * (0.5 - 0.5 * tanh(4 * v(y, vss)))
bload vreg vss i = 1m * v(hz, vss) / 600e6
.ends reif_osc
