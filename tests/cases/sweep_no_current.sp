Temperature sweep of the power-up deck with no output source
* expect error
v1 a 0 dc 1
r1 a 0 10k tc1=-100e-6
.control
set num_threads=1
set t_step = 1n
set t_settle = 10n
set t_max = 1n
set t_from = 5n
.include ../../bench/sweep_temp.inc
let i_cold_ua = i_ua[0]
echo "i_cold_ua = $&i_cold_ua"
.endc
.end
