* spread of i(vout) while v(iout_src) rises from 0.5 V to v_top on its last ramp,
* in % of its value at 1.5 V
meas tran compliance_start when v(iout_src)=0.5 rise=last
meas tran compliance_end when v(iout_src)=$&v_top rise=1
meas tran compliance_nominal find i(vout) when v(iout_src)=1.5 rise=last
meas tran compliance_max max i(vout) from=$&compliance_start to=$&compliance_end
meas tran compliance_min min i(vout) from=$&compliance_start to=$&compliance_end
let compliance_pct = (compliance_max - compliance_min) / abs(compliance_nominal) * 100
