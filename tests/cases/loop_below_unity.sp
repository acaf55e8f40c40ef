A loop whose gain stays below unity has no phase margin
* expect error
.include loop_fixture.inc
.param gain=-1.5
.control
set num_threads=1
alter @vinj[acmag] = 1
ac dec 40 10 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 1g
let tv = -ac1.v(ret) / ac1.v(ain)
let iy = i(vinj)
let ti = iy / (1 - iy)
.include ../../bench/measure_loop.inc
.endc
.end
