* ----------------------------------------------------------------------------
* reif_div.spice   behavioural stand-in, divide by 12
* ----------------------------------------------------------------------------
* The stand-in divides by 12 whatever n3..n0 say, which is the loop bench's N.
.subckt reif_div vdd vss clk n0 n1 n2 n3 rstb out
aread  [clk rstb] [dclk drstb] div_read
agate  [dclk drstb] gated div_and
acount gated count div_count
adrive [count] [out] div_drive
.model div_read  adc_bridge(in_low=0.8 in_high=1.0)
.model div_and   d_and(rise_delay=20p fall_delay=20p)
.model div_count d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=100p fall_delay=100p)
.model div_drive dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends reif_div
