PYRCAL bandgap core balance voltage

* VREF is swept from a source through 10 ohm, and the balance is the VREF at
* which the two collector voltages over the matched rhigh loads are equal.
* The ptat output drives a PMOS diode of the bias block.
vsup vdda 0 dc {vdd}
vset vset 0 dc 1.2
rset vset vref 10
xbg vdda 0 base c1 c2 vref vcmp ptat bandgap
xptatload ptat ptat vdda vdda sg13_hv_pmos w=2u l=4u

.control
set num_threads=1
save v(vref) v(c1) v(c2) v(vdda)
dc vset 1.0 1.4 1m

* first sign change of v(c1) - v(c2) with the collectors at least 0.1 V below VDDA
let diff = v(c1) - v(c2)
let drop = v(vdda) - v(c2)
let count = length(diff)
let i = 1
let found = 0
let vbal = 0
while i < count
  if found = 0
    if (diff[i - 1] * diff[i] <= 0) & (drop[i] > 0.1)
      let frac = diff[i - 1] / (diff[i - 1] - diff[i])
      let vbal = v(vref)[i - 1] + frac * (v(vref)[i] - v(vref)[i - 1])
      let found = 1
    end
  end
  let i = i + 1
end
if found = 0
  echo "Error: no balance of the collector voltages for VREF from 1.0 to 1.4 V"
else
  echo "vbal_v = $&vbal"
end
.endc
.end
