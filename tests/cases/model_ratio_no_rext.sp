No resistor named rext, which must fail
* expect error
iout_leg 0 iout dc 10u
vout iout 0 dc 1.5
irep_leg 0 rep dc 10u
rload rep 0 120k
.control
set num_threads=1
save v(rext) i(vout) @rext[i]
tran 10n 2u
.include ../../bench/measure_ratio.inc
.endc
.end
