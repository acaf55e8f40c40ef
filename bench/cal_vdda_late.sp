PYRCAL calibration with VDDA 25 us after VDDD and RST_N

.include ../spice/pyrcal.sp

.include cal_supply.inc

* The host releases RST_N at 1.5 us, once VDDD is valid, and VDDA starts its
* 10 us ramp at 25 us. Until then the logic runs on VDDD alone.
.param vdda_start=25u ramp_end=35u t_reset=1.5u t_stop=62u

.control
save v(vdda)
.endc

.include cal_common.inc

.control
.include measure_done_supply.inc
echo "vdda_at_done_v = $&vdda_at_done_v"
.endc
.end
