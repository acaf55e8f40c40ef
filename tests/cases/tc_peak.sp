Box-method drift of a current that peaks inside the range
* expect tc_ppm 35.65 0.4
v1 a 0 dc 1
vout a b dc 0
* 1/(1 + 1e-6 (T - 27)^2): the peak at 27 C is read at 22.5 C, the lowest
* point at -40 C; the two ends alone would read 9 ppm/K
r1 b 0 10k tc1=0 tc2=1e-6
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
