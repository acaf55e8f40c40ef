PYRCAL output current over temperature with the code held

.include held_code.inc

vdda_source vdda_src 0 dc {vdd}
vout iout_src 0 dc 1.5

.control
set num_threads=1
.include trim_search.inc

.include sweep_temp.inc
.include measure_tc.inc

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&box_mean"
.endc
.end
