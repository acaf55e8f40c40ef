PYRCAL calibration with VDDA held at 2.05 V, then raised to the corner supply

.include ../spice/pyrcal.sp

* RST_N is released at 10.2 us with VDDA still at 2.05 V, where the trim gates
* are weak; ready must wait for the supply, which rises from 40 to 50 us.
.param ramp_end=10u t_reset=10.2u t_stop=90u

* supplies through their source resistance
vdda_source vdda_src 0 pwl(0 0 10u 2.05 40u 2.05 50u {vdd})
rdda vdda_src vdda 1
vddd_source vddd_src 0 pwl(0 0 1u {vddd})
rddd vddd_src vddd 1
cdda vdda 0 100p
cddd vddd 0 100p

.include cal_common.inc
.end
