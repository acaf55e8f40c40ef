PYRCAL output current over temperature with the code held

.include held_code.inc

* Every run powers up from zero: VDDA and the output rise in 1 us.
vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u {vdd})
vout iout_src 0 dc 1.5 pwl(0 0 1u 1.5)

.control
set num_threads=1
* a point is read 18 to 20 us after the start, when IOUT has settled to 0.01%
set t_step = 10n
set t_settle = 20u
set t_max = 50n
set t_from = 18u
save i(vout) v(rext) v(xdut.vcmp)
.include trim_search.inc

.include sweep_temp.inc
.include measure_tc.inc

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&box_mean"
.endc
.end
