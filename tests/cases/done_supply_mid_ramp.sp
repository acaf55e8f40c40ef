VDDA at a DONE that rises in mid-ramp and falls and rises again later
* expect vdda_at_done_v 1.65 0.01
.include done_supply_fixture.inc
vdone done 0 pwl(0 0 30u 0 30.01u 1.2 40u 1.2 40.01u 0 45u 0 45.01u 1.2)
.control
set num_threads=1
tran 10n 50u 0 10n
let half = 0.6
.include ../../bench/measure_done_supply.inc
echo "vdda_at_done_v = $&vdda_at_done_v"
.endc
.end
