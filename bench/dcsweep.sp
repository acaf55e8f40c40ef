PYRCAL line regulation and output compliance at code 32

.include held_code.inc

.control
set num_threads=1

* line, VDDA from 3.0 to 3.6 V
dc vdda_source 3.0 3.65 0.05
let iout = -i(vout)
.include measure_line.inc

* compliance, output from 0.5 V to VDDA - 0.8 V at the corner supply
let v_top = vdda_v - 0.8
dc vout 0.5 $&v_top 0.02
let iout = -i(vout)
.include measure_compliance.inc

echo "line_pct_per_v = $&line_pct_per_v"
echo "compliance_pct = $&compliance_pct"
.endc
.end
