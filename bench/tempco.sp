PYRCAL output current over temperature with the code held

.include held_code.inc

vdda_source vdda_src 0 dc {vdd}
vout iout_src 0 dc 1.5

.control
set num_threads=1
.include trim_search.inc

dc temp -40 85 5
let iout_ua = i(vout) * 1e6
.include measure_tc.inc
let i_mean = mean(iout_ua)

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&i_mean"
.endc
.end
