Temperature sweep of the power-up deck, current of its cold end
* expect i_cold_ua 99.3345 0.002
v1 a 0 dc 1
vout a b dc 0
* 10 kohm at 27 C falling by 100 ppm/K: 99.3345 uA at -40 C, 100.5834 uA at 85 C
r1 b 0 10k tc1=-100e-6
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
