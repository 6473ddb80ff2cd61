honpile bias start-up
* ------------------------------------------------------------------------------
* startup.sp  --  bias start-up from a supply ramp at zero
* ------------------------------------------------------------------------------

* supply ramp, enable follows it
vdda vdda 0 pwl(0 0 10u 0 110u {vdd})
venn en_a_n 0 0

* device under test
xbias vdda 0 vdda en_a_n vtp bias_ok ib1 ib2 ib3 vbp vbpc vbnc vbn bias
vsense ib1 ib1d 0
xload1 ib1d ib1d 0 0 sg13_lv_nmos w=1u l=1u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=1u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=1u l=1u

.save i(vsense)
.tran 1u 2.11m

.control
run

* reference current, read at ib_ota1
let iref = i(vsense)
let ifinal = iref[length(iref) - 1]
let index = 0
while time[index] < 1.11m
  let index = index + 1
end
let iref_na = iref[index] * 1e9

* settling time
let outside = abs(iref - ifinal) gt 0.1 * abs(ifinal)
let tlast = vecmax(outside * time)
let time_us = (tlast - 110u) * 1e6
if time_us < 0
  let time_us = 0
end
echo "iref_na = $&iref_na"
echo "time_us = $&time_us"
* CPU time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
