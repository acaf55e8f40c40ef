* spread of the vector iout over the swept output voltage, in % of its value at 1.5 V
meas dc compliance_nominal find iout at=1.5
let compliance_pct = (vecmax(iout) - vecmin(iout)) / compliance_nominal * 100
