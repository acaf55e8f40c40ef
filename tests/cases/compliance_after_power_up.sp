Compliance read on the last ramp when the output also rose through 0.5 V at power-up
* expect compliance_pct 17.0 0.1
vsupply top 0 dc 11.5
r1 top iout_src 1meg
vout iout_src 0 pwl(0 0 1u 1.5 5u 1.5 6u 0.45 10u 0.45 50u 2.25)
.control
set num_threads=1
tran 5n 50u 0 50n
let v_top = 2.2
.include ../../bench/measure_compliance.inc
echo "compliance_pct = $&compliance_pct"
.endc
.end
