PYRCAL output current over temperature with the code held

.include held_code.inc

.control
set num_threads=1
.include trim_search.inc

dc temp -40 85 5
let iout_ua = -i(vout) * 1e6
let i_max = vecmax(iout_ua)
let i_min = vecmin(iout_ua)
let i_mean = mean(iout_ua)
let tc_ppm = (i_max - i_min) / i_mean / 125 * 1e6

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&i_mean"
.endc
.end
