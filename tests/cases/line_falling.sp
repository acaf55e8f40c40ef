Line regulation of a current that falls with the supply
* expect line_pct_per_v 142.86 0.3
vdda_source a 0 dc 3.3
vtop top 0 dc 4
r1 top a 70k
.control
set num_threads=1
dc vdda_source 3.0 3.65 0.05
let iout = i(vdda_source)
.include ../../bench/measure_line.inc
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
