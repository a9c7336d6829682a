* ----------------------------------------------------------------------------
* reif_cp.spice   behavioural stand-in, ideal pump
* ----------------------------------------------------------------------------
.subckt reif_cp vdd vss ncp pbias up upb dn dnb en sel0 sel1 sel2 sel3 out
bpump vss out i = (v(en, vss) > 0.9) * 1u * v(vdd, vss) / 1.8
+ * (1 + (v(sel0, vss) > 0.9) + 2 * (v(sel1, vss) > 0.9) + 4 * (v(sel2, vss) > 0.9) + 8 * (v(sel3, vss) > 0.9))
+ * (v(up, vss) / v(vdd, vss) - v(dn, vss) / v(vdd, vss))
.ends reif_cp
