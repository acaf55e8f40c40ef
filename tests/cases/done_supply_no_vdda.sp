VDDA at DONE where the deck has no VDDA node
* expect error
vdone done 0 pwl(0 0 30u 0 30.01u 1.2)
rdone done 0 1k
.control
set num_threads=1
tran 10n 50u 0 10n
let half = 0.6
.include ../../bench/measure_done_supply.inc
echo "vdda_at_done_v = $&vdda_at_done_v"
.endc
.end
