* Held-code ripple by power-ups from zero: every trial of the search is a
* power-up transient with uic, and the ripple run powers up once more with
* the code held.

.include held_code.inc

* VDDA powers up from 1 to 11 us; the ripple in series starts at 30 us
vdda_source vdda_src ripple dc {vdd} pwl(0 0 1u 0 11u {vdd})
vripple ripple 0 dc 0 sin(0 0.05 1meg 30u)
vout iout_src 0 dc 1.5 pwl(0 0 1u 0 11u 1.5)

.control
set num_threads=1
set numdgt=10
set t_step = 10n
set t_settle = 25u
* largest step 5 ns: power-ups with 50 ns steps stopped with "timestep too
* small" at an npn while VDDA passed 0.7 to 1.2 V far more often than those
* with 4 or 5 ns steps (doc/failures.rst)
set t_max = 5n
save i(vout) v(rext) v(xdut.vcmp)
.include trim_search.inc
echo "code = $&code"

* ripple from the held code, read over three periods from 32 us
save i(vout) v(vdda)
tran 10n 35u 0 5n uic
let ripple_from = 32u
let ripple_to = 35u
.include measure_ripple.inc
print ripple_max ripple_min ripple_avg ripple_pct
.endc
