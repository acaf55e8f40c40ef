PYRCAL calibration after a 10 us supply ramp

.include ../spice/pyrcal.sp

.include cal_supply.inc

.include cal_common.inc
.include cal_record.inc
.end
