PYRCAL line regulation and output compliance at code 32

.include held_code.inc

* Both sweeps are slow ramps in one transient, since DC sweeps of the whole
* self-biased circuit lose the operating point. The circuit powers up from zero
* between 1 and 11 us and settles; VDDA ramps first with the output at 1.5 V, then the
* output ramps at the corner supply.
vdda_source vdda_src 0 pwl(0 0 1u 0 11u 2.95 20u 2.95 60u 3.65 62u {vdd})
vout iout_src 0 pwl(0 0 1u 0 11u 1.5 65u 1.5 66u 0.45 70u 0.45 110u {vdd - 0.75})

.control
set num_threads=1
save i(vout) v(vdda_src) v(iout_src)
tran 5n 110u 0 50n uic
.include measure_line.inc
let v_top = vdda_v - 0.8
.include measure_compliance.inc

echo "line_pct_per_v = $&line_pct_per_v"
echo "compliance_pct = $&compliance_pct"
.endc
.end
