* ------------------------------------------------------------------------------
* filter.spice  --  biquad and post-amplifier with their OTAs
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ biquad
.subckt filter vdda vss inp inn outp outn vocm ib1 ib2 phi1 phi1_n phi2 phi2_n
+ phi1e phi1e_n phi2e phi2e_n rst rst_n
XBQ vdda vss inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n phi2e phi2e_n rst rst_n
+ x1p x1n y1p y1n x2p x2n outp outn biquad
XOTA1 vdda vss x1p x1n y1p y1n vocm ib1 phi1 phi1_n phi2 phi2_n ota
* the second integrator works in phi1, so its CMFB shares in phi2
XOTA2 vdda vss x2p x2n outp outn vocm ib2 phi2 phi2_n phi1 phi1_n ota
.ends

* ------------------------------------------------------------------ post-amplifier
.subckt poststage vdda vss inp inn outp outn vocm ib phi1 phi1_n phi2 phi2_n
+ phi1e phi1e_n phi2e phi2e_n hold hold_n
XPA vdda vss inp inn vocm phi1 phi1_n phi2 phi2_n phi1e phi1e_n hold hold_n
+ x3p x3n outp outn postamp
XOTA3 vdda vss x3p x3n outp outn vocm ib phi1 phi1_n phi2 phi2_n ota
.ends
