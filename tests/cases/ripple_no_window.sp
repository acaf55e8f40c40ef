Ripple with no reading window set
* expect error
vout a 0 dc 0
i1 0 a dc 10u sin(10u 0.1u 1meg)
r1 a 0 1k
.control
set num_threads=1
tran 2n 5u 0 5n
.include ../../bench/measure_ripple.inc
echo "ripple_pct = $&ripple_pct"
.endc
.end
