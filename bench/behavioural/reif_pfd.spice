* ----------------------------------------------------------------------------
* reif_pfd.spice   behavioural stand-in, tri-state detector
* ----------------------------------------------------------------------------
.subckt reif_pfd vdd vss ref fb rstb up upb dn dnb
aread  [ref fb rstb] [dref dfb drstb] pfd_read
ahigh  one pfd_high
alow   zero pfd_low
ahold  drstb hold pfd_invert
aupff  one dref zero reset up_d upb_d pfd_flop
adnff  one dfb  zero reset dn_d dnb_d pfd_flop
aboth  [up_d dn_d] both pfd_and
adelay both both_d pfd_delay
aclear [both_d hold] reset pfd_or
adrive [up_d upb_d dn_d dnb_d] [up upb dn dnb] pfd_drive

.model pfd_read   adc_bridge(in_low=0.8 in_high=1.0)
.model pfd_high   d_pullup
.model pfd_low    d_pulldown
.model pfd_invert d_inverter(rise_delay=20p fall_delay=20p)
.model pfd_flop   d_dff(clk_delay=20p set_delay=20p reset_delay=20p)
.model pfd_and    d_and(rise_delay=20p fall_delay=20p)
.model pfd_delay  d_buffer(rise_delay=200p fall_delay=20p)
.model pfd_or     d_or(rise_delay=20p fall_delay=20p)
.model pfd_drive  dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.ends reif_pfd
