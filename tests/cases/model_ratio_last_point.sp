Output-to-replica ratio of 0.99, read at the end of a ramp of IOUT
* expect out_replica 0.99 0.000001
.param i_out=9.9u i_rep=10u
.include model_ratio_fixture.inc
.control
set num_threads=1
save v(rext) i(vout) @rext[i]
tran 10n 2u
.include ../../bench/measure_ratio.inc
.endc
.end
