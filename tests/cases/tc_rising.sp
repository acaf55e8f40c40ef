Box-method drift of a current that rises with temperature
* expect tc_ppm 100.0 1.0
v1 a 0 dc 1
vout a b dc 0
r1 b 0 10k tc1=-100e-6
.control
set num_threads=1
set t_step = 1n
set t_settle = 10n
set t_max = 1n
set t_from = 5n
.include ../../bench/sweep_temp.inc
.include ../../bench/measure_tc.inc
echo "tc_ppm = $&tc_ppm"
.endc
.end
