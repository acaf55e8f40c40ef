PYRCAL output current over temperature with the code held

.include held_code.inc

vdda_source vdda_src 0 dc {vdd}
vout iout_src 0 dc 1.5

.control
set num_threads=1
* The whole circuit has no DC operating point that gmin or source stepping finds,
* so each one is taken from 30 us of transient with the supplies on from t = 0.
optran 0 0 0 100n 30u 0
.include trim_search.inc

.include sweep_temp.inc
.include measure_tc.inc

echo "tc_ppm = $&tc_ppm"
echo "code = $&code"
echo "i_mean_ua = $&box_mean"
.endc
.end
