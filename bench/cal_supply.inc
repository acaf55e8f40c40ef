* Supplies of the calibration after a 10 us ramp, shared by the cal and model benches

.param ramp_end=10u t_reset=10.2u t_stop=36u

* Records outside CI move these: VDDA's start, VDDD's start and a VDDA dip.
.param vdda_start=0 vddd_start=0 dip_v=0 dip_at=1m

* supplies through their source resistance
vdda_source vdda_ramp 0 pwl(0 0 {ramp_end - vdda_start} {vdd}) td={vdda_start}
vdip vdda_src vdda_ramp pwl(0 0 0.1u {-dip_v} 0.5u {-dip_v} 0.6u 0) td={dip_at}
rdda vdda_src vdda 1
vddd_source vddd_src 0 pwl(0 0 1u {vddd}) td={vddd_start}
rddd vddd_src vddd 1
cdda vdda 0 100p
cddd vddd 0 100p
