Line regulation of a current proportional to the supply
* expect line_pct_per_v 30.30 0.1
vdda_source a 0 dc 3.3
r1 a 0 330k
.control
set num_threads=1
dc vdda_source 3.0 3.65 0.05
let iout = -i(vdda_source)
.include ../../bench/measure_line.inc
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
