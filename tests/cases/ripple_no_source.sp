Ripple with no output source to measure
* expect error
i1 0 a dc 10u sin(10u 0.1u 1meg)
r1 a 0 1k
.control
set num_threads=1
tran 2n 5u 0 5n
let ripple_from = 2u
let ripple_to = 5u
.include ../../bench/measure_ripple.inc
echo "ripple_pct = $&ripple_pct"
.endc
.end
