Output current flowing into IOUT, which must fail
* expect error
.param i_out=-10u i_rep=10u
.include model_ratio_fixture.inc
.control
set num_threads=1
save v(rext) i(vout) @rext[i]
tran 10n 2u
.include ../../bench/measure_ratio.inc
.endc
.end
