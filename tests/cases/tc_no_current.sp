Box-method drift with the current vector missing
* expect error
v1 a 0 dc 1
r1 a 0 10k tc1=100e-6
.control
set num_threads=1
dc temp -40 85 12.5
let t_c = temp-sweep
.include ../../bench/measure_tc.inc
echo "tc_ppm = $&tc_ppm"
.endc
.end
