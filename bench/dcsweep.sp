PYRCAL line regulation and output compliance at code 32

.include held_code.inc

.control
set num_threads=1

* line, VDDA from 3.0 to 3.6 V
dc vdda_source 3.0 3.6 0.05
let iout = -i(vout)
meas dc i_low find iout at=3.0
meas dc i_high find iout at=3.6
meas dc i_mid find iout at=3.3
let line_pct_per_v = abs(i_high - i_low) / i_mid / 0.6 * 100

* compliance, output from 0.5 V to VDDA - 0.8 V at the corner supply
let v_top = vdda_v - 0.8
dc vout 0.5 $&v_top 0.02
let iout = -i(vout)
let i_max = vecmax(iout)
let i_min = vecmin(iout)
meas dc i_nominal find iout at=1.5
let compliance_pct = (i_max - i_min) / i_nominal * 100

echo "line_pct_per_v = $&line_pct_per_v"
echo "compliance_pct = $&compliance_pct"
.endc
.end
