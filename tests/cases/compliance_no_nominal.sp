Compliance from a sweep that misses the 1.5 V point
* expect error
vsupply top 0 dc 11.5
vout a 0 dc 1.5
r1 top a 1meg
.control
set num_threads=1
dc vout 0.5 1.2 0.02
let iout = i(vout)
.include ../../bench/measure_compliance.inc
echo "compliance_pct = $&compliance_pct"
.endc
.end
