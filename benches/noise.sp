honpile preamplifier noise
* ------------------------------------------------------------------------------
* noise.sp  --  preamplifier input noise, one chopper state
* ------------------------------------------------------------------------------
.include $ROOT/spice/core.spice
.include $ROOT/build/cells/bias.spice

* supplies and phases
vdda vdda 0 {vdd}
ven  en_a 0 {vdd}
venn en_a_n 0 0
vch  ch 0 {vdd}
vchn ch_n 0 0
vchb chb 0 0
vchbn chb_n 0 {vdd}

* vocm behind its own filter
vcm vcm0 0 {vdd/2}
rcm vcm0 vocm 10k
ccm vocm 0 10p

* bias with its current loads
xbias vdda 0 en_a en_a_n vtp bias_ok ib1 ib2 ib3 vbp vbpc vbnc vbn bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=1u l=1u

* input source
vsig inp inn dc 0 ac 1
vcold inn vtp 0

* device under test
xcore vdda 0 inp inn outp outn vocm ch ch_n chb chb_n vbp vbpc vbnc vbn core
cload1 outp 0 0.5p
cload2 outn 0 0.5p

.control
noise v(outp,outn) vsig dec 1 3.2k 3.2k
let nv = inoise_spectrum * 1e9
echo "preamp_nv = $&nv"
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
