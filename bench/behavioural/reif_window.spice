* ----------------------------------------------------------------------------
* reif_window.spice   behavioural stand-in, window and preset
* ----------------------------------------------------------------------------
.subckt reif_window vdd vss nbias vctrl pre0 pre1 hi lo
bhi hi vss v = v(vctrl, vss) > 0.53 * v(vdd, vss) ? v(vdd, vss) : 0
blo lo vss v = v(vctrl, vss) < 0.47 * v(vdd, vss) ? v(vdd, vss) : 0
bpre vctrl vss i = (v(pre0, vss) > 0.9 || v(pre1, vss) > 0.9) / 10k * (v(vctrl, vss) - v(vdd, vss)
+ * ((v(pre1, vss) > 0.9) ? ((v(pre0, vss) > 0.9) ? 0.53 : 0.47) : 0.5))
.ends reif_window
