Phase margin of an ideal two-pole loop, T = 1000 / ((1 + jf/100)(1 + jf/1e5))
* expect pm_deg 51.90 0.3
.include loop_fixture.inc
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
