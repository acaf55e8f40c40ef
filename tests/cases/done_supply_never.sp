VDDA at DONE where DONE never rises
* expect error
.include done_supply_fixture.inc
vdone done 0 0
.control
set num_threads=1
tran 10n 50u 0 10n
let half = 0.6
.include ../../bench/measure_done_supply.inc
echo "vdda_at_done_v = $&vdda_at_done_v"
.endc
.end
