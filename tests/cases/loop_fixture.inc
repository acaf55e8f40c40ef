* Ideal two-pole loop broken between a 1k source and a 1k load, so that the
* voltage and the current return ratios both differ from T:
* T = gain/2 / ((1 + jf/100 Hz)(1 + jf/100 kHz)); the caller sets gain
.param gain=-2000
rl ain 0 1k
e1 n1 0 ain 0 {gain}
r1 n1 n2 1k
c1 n2 0 1.591549u
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 1.591549n
e3 n5 0 n4 0 1
rs n5 ret 1k
vinj ain ret dc 0 ac 0
iinj 0 ain dc 0 ac 0
