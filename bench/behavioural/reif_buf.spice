* ----------------------------------------------------------------------------
* reif_buf.spice   behavioural stand-in, comparator buffer
* ----------------------------------------------------------------------------
.subckt reif_buf vdd vreg vss inp inn out tap
bdrive drive vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * v(inp, inn)))
rout   drive out 100
rtap   drive tap 100
.ends reif_buf
