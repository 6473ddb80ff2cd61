* ------------------------------------------------------------------------------
* thermopile.inc  --  thermopile and ADC bench models
* ------------------------------------------------------------------------------

* thermopile
.subckt thermopile inp inn vtp emf_p emf_n
bemf hot vtp v = v(emf_p, emf_n)
rser hot inp 75k
vcold inn vtp 0
cacross inp inn 10p
cp inp 0 2p
cn inn 0 2p
.ends

* vocm from the ADC
.subckt vocm_source vocm
vsrc src 0 {vdd/2}
rsrc src vocm 10k
cflt vocm 0 10p
.ends

* ADC load
.subckt adc_load outp outn
cp outp 0 2p
cn outn 0 2p
.ends
