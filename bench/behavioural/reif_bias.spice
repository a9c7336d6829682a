* ----------------------------------------------------------------------------
* reif_bias.spice   behavioural stand-in, bias voltages
* ----------------------------------------------------------------------------
.subckt reif_bias vdd vss en nbias pbias ncp
bn nbias vss v = v(en, vss) > 0.9 ? 0.75 : 0
bp pbias vss v = v(en, vss) > 0.9 ? v(vdd, vss) - 0.85 : v(vdd, vss)
bc ncp   vss v = v(en, vss) > 0.9 ? 0.6 : 0
.ends reif_bias
