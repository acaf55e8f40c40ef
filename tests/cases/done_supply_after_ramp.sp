VDDA at a DONE that rises once VDDA is up, after a glitch that stays under half
* expect vdda_at_done_v 3.3 0.01
.include done_supply_fixture.inc
vdone done 0 pwl(0 0 20u 0 20.01u 0.5 21u 0.5 21.01u 0 40u 0 40.01u 1.2)
.control
set num_threads=1
tran 10n 50u 0 10n
let half = 0.6
.include ../../bench/measure_done_supply.inc
echo "vdda_at_done_v = $&vdda_at_done_v"
.endc
.end
