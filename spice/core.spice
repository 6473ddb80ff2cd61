* ------------------------------------------------------------------------------
* core.spice  --  modulator, preamplifier, CMFB and demodulator
* ------------------------------------------------------------------------------
.subckt core vdda vss inp inn outp outn vocm ch ch_n chb chb_n vbp vbpc vbnc vbn

* modulator
xmod inp inn ap an ch ch_n chb chb_n vdda vss chopper

* preamplifier
xpre vdda vss ap an pp pn mid vbp vbpc vbnc vbn vcmfb preamp
xcmfb vdda vss mid vocm vcmfb vbp preamp_cmfb

* demodulator
xdem pp pn outp outn ch ch_n chb chb_n vdda vss chopper
.ends
