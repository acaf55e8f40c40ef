* Comparator alone with inn at the tap voltage: preamplifier balance by a DC
* sweep with the latch reset, then the decision delay on a strobe with the
* input 5 mV high

vsupply vdda 0 {vdd}
ven en 0 {vdd}
vinn inn 0 1.194
vinp inp inn dc 0 pwl(0 -5m 150n -5m 151n 5m)
vclk clk 0 dc 0 pwl(0 0 50n 0 51n {vdd} 112n {vdd} 113n 0 200n 0 201n {vdd} 262n {vdd} 263n 0)
xcomparator vdda 0 inp inn en clk out comparator
* level-down input
cout out 0 5f

.control
set num_threads=1
dc vinp -10m 10m 0.05m
meas dc cmp_offset_v when v(xcomparator.pre_p)=v(xcomparator.pre_n)
echo "cmp_offset_v = $&cmp_offset_v"

tran 0.1n 300n
let out_level = v(vdda)[0] / 2
meas tran t_out when v(out)=$&out_level rise=1 from=200n
let cmp_delay_s = t_out - 200.5n
echo "cmp_delay_s = $&cmp_delay_s"
.endc
