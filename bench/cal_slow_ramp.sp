PYRCAL calibration on a 100 us supply ramp

.include ../spice/pyrcal.sp

* The host releases RST_N at 2 us, once VDDD is valid and long before VDDA
* is; the search must not start before VDDA is good.
.param ramp_end=100u t_reset=2u t_stop=150u

* supplies through their source resistance
vdda_source vdda_src 0 pwl(0 0 100u {vdd})
rdda vdda_src vdda 1
vddd_source vddd_src 0 pwl(0 0 1u {vddd})
rddd vddd_src vddd 1
cdda vdda 0 100p
cddd vddd 0 100p

.include cal_common.inc
.end
