* stand-in legs for bench/measure_ratio.inc: i_out leaves through rout into
* vout, i_rep flows into rext
iout_leg 0 iout dc {i_out} pwl(0 0 1u {i_out})
rout iout iout_src 10
vout iout_src 0 dc 1.5
irep_leg 0 rext dc {i_rep}
rext rext 0 120k
