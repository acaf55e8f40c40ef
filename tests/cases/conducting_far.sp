VREF check of an operating point 2.5% below the power-up's VREF
* expect error
vref vref 0 dc 1.2
rload vref 0 1k
.control
set num_threads=1
op
let vref_now = v(vref)
let vref_ref = 1.230769
.include ../../bench/check_conducting.inc
echo "vref_off = $&vref_off"
.endc
.end
