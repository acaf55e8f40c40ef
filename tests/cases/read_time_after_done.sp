Read time of a DONE that comes 20 us after the end of the VDDA ramp
* expect t_read_us 31.0 0.001
r1 x 0 1k
v1 x 0 1
.control
set num_threads=1
op
let ramp_end_s = 10u
let t_edge_s = 30u
.include ../../bench/read_time.inc
let t_read_us = t_read_s * 1e6
echo "t_read_us = $&t_read_us"
.endc
.end
