Line regulation of a current that falls with the supply
* expect line_pct_per_v 142.86 0.3
vdda_source vdda_src 0 pwl(0 2.95 10u 2.95 50u 3.65)
vtop top 0 dc 4
r1 top y 70k
vout y vdda_src dc 0
.control
set num_threads=1
tran 5n 50u 0 50n
.include ../../bench/measure_line.inc
echo "line_pct_per_v = $&line_pct_per_v"
.endc
.end
