Output-to-replica ratio of 1.01 at the end of a transient
* expect out_replica 1.01 0.000001
.param i_out=10.1u i_rep=10u
.include model_ratio_fixture.inc
.control
set num_threads=1
save v(rext) i(vout) @rext[i]
tran 10n 2u
.include ../../bench/measure_ratio.inc
.endc
.end
