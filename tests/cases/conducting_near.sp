VREF check of an operating point 1.5% above the power-up's VREF
* expect vref_off 0.015 0.0001
vref vref 0 dc 1.2
rload vref 0 1k
.control
set num_threads=1
op
let vref_now = v(vref)
let vref_ref = 1.182266
.include ../../bench/check_conducting.inc
echo "vref_off = $&vref_off"
.endc
.end
