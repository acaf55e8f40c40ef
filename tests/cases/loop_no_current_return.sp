Without the current return ratio there is no loop gain to read
* expect error
.include loop_fixture.inc
.control
set num_threads=1
alter @vinj[acmag] = 1
ac dec 40 10 1g
let tv = -ac1.v(ret) / ac1.v(ain)
.include ../../bench/measure_loop.inc
.endc
.end
