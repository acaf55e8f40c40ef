* VREF of the last analysis, vref_now, must be within 2% of vref_ref, the
* power-up's last point. An operating point that ngspice reached by gmin or
* source stepping can be the zero state or a partly started core.
* The test is written as "not le" so that a NaN fails it too.
let vref_off = abs(vref_now / vref_ref - 1)
if not (vref_off le 0.02)
  echo "Error: VREF is $&vref_now V against $&vref_ref V after the power-up, not the conducting state"
end
