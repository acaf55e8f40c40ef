Read time with no DONE edge given
* expect error
r1 x 0 1k
v1 x 0 1
.control
set num_threads=1
op
let ramp_end_s = 10u
.include ../../bench/read_time.inc
let t_read_us = t_read_s * 1e6
echo "t_read_us = $&t_read_us"
.endc
.end
