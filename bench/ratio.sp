PYRCAL output-to-replica current ratio at the reset code, replica on, IOUT at 1.5 V

.include held_code.inc

* VDDA and the output reach their levels in 10 us
vdda_source vdda_src 0 dc {vdd} pwl(0 0 10u {vdd})
vout iout_src 0 dc 1.5 pwl(0 0 10u 1.5)

.control
set num_threads=1
alter vrep_en dc = $&vddd_v

* The ratio is read at the end of a power-up, because at ff_hot Newton, gmin
* and source stepping all fail from that point's nodesets, as in the bgloop bench.
save v(rext) i(vout) @rext[i]
tran 10n 20u 0 10n uic
let t_last = time[length(time) - 1]
if t_last lt 20u * 0.999
  echo "Error: the power-up stopped at $&t_last s"
end
.include measure_ratio.inc
.endc
.end
