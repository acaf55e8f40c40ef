Line regulation of a current proportional to the supply
* expect line_pct_per_v 30.30 0.1
vdda_source vdda_src 0 pwl(0 2.95 10u 2.95 50u 3.65)
vout vdda_src x dc 0
r1 x 0 330k
.control
set num_threads=1
tran 5n 50u 0 50n
.include ../../bench/measure_line.inc
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
