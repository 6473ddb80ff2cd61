* ------------------------------------------------------------------------------
* honpile.spice  --  top of the thermopile read-out macro
* ------------------------------------------------------------------------------
.include core.spice
.include filter.spice

.subckt honpile vdda vddd vss inp inn vtp vocm clk en outp outn ready

* wake-up sequencer, vddd domain
xseq vddd vss clk en bias_ok_d chop run rst_int ready sequencer

* level shifters and phases
xclk vdda vddd vss clk en chop run rst_int bias_ok en_a en_a_n bias_ok_d
+ ch ch_n chb chb_n phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n
+ rst rst_n hold hold_n clkgen

* reference currents and vtp
xbias vdda vss en_a en_a_n vtp bias_ok ib_ota1 ib_ota2 ib_post vbp vbpc vbnc vbn bias

* chopped preamplifier
xcore vdda vss inp inn dem_p dem_n vocm ch ch_n chb chb_n vbp vbpc vbnc vbn core

* biquad
xfilter vdda vss dem_p dem_n flt_p flt_n vocm ib_ota1 ib_ota2
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n filter

* post-amplifier
xpost vdda vss flt_p flt_n outp outn vocm ib_post
+ phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n hold hold_n poststage
.ends
