Compliance of a 10 uA source with 1 Mohm of output resistance
* expect compliance_pct 17.0 0.1
vsupply top 0 dc 11.5
vout a 0 dc 1.5
r1 top a 1meg
.control
set num_threads=1
dc vout 0.5 2.2 0.02
let iout = i(vout)
.include ../../bench/measure_compliance.inc
echo "compliance_pct = $&compliance_pct"
.endc
.end
