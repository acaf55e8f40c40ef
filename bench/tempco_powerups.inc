* Held-code tempco by power-ups from zero: every trial of the search and
* every temperature is a power-up transient with uic, read 12 us after the
* ramp. IOUT of each temperature is printed as iout_tNN_ua.

.include held_code.inc

* VDDA and the output rise from 1 to 11 us
vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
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
set t_from = 23u
save i(vout) v(rext) v(xdut.vcmp)
.include trim_search.inc
echo "code = $&code"

.include sweep_temp.inc
let point = 0
while point < length(i_ua)
  if point < 10
    set label = "0$&point"
  else
    set label = "$&point"
  end
  let iout_t{$label}_ua = i_ua[point]
  print iout_t{$label}_ua
  let point = point + 1
end
.endc
