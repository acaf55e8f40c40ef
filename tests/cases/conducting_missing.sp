VREF check of an operating point with no VREF of the power-up
* expect error
vref vref 0 dc 1.2
rload vref 0 1k
.control
set num_threads=1
op
let vref_now = v(vref)
.include ../../bench/check_conducting.inc
echo "vref_off = $&vref_off"
.endc
.end
