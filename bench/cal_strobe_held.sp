PYRCAL held trial codes of a calibration, replica and comparator off and on

.include held_code.inc

.param final_code=32 t_settle=30u rext_ohm=120k cpad=2p
.csparam final_code_n={final_code}
.csparam t_settle_s={t_settle}
.csparam rext_ohm_v={rext_ohm}
.csparam cpad_v={cpad}

* Every code powers up from zero: VDDA and the output rise from 1 to 11 us.
vdda_source vdda_src 0 dc {vdd} pwl(0 0 1u 0 11u {vdd})
vout iout_src 0 dc 1.5 pwl(0 0 1u 0 11u 1.5)

.control
set num_threads=1
save i(vout) v(rext) v(xdut.vcmp) v(xdut.sense) v(xdut.vref)

* the pad as the calibration's own run sets it
alter rext = $&rext_ohm_v
alter cpad = $&cpad_v

* Bit k's trial code keeps the final decisions above k, sets k and clears
* the bits below it.
if final_code_n < 0 or final_code_n > 63 or final_code_n ne floor(final_code_n)
  echo "Error: final_code is $&final_code_n, not a code"
end
let t_from = t_settle_s - 1u
foreach bit 5 4 3 2 1 0
  let weight = 2 ^ $bit
  let trial = floor(final_code_n / (2 * weight)) * 2 * weight + weight
  foreach line 0 1 2 3 4 5
    let level = floor(trial / 2 ^ $line) - 2 * floor(trial / 2 ^ ($line + 1))
    let level_v = level * vddd_v
    alter vtrim$line dc = $&level_v
  end
  echo "code_b{$bit} = $&trial"

  * held state, then the search's state
  foreach enable 0 1
    let enable_v = $enable * vddd_v
    alter vrep_en dc = $&enable_v
    alter vcmp_en dc = $&enable_v
    if $enable eq 1
      set state = on
    else
      set state = off
    end
    * largest step 5 ns, as in the held-code trim search
    tran 10n $&t_settle_s 0 5n uic
    let last = length(time) - 1
    let t_last = time[last]
    if t_last lt t_settle_s * 0.999
      echo "Error: the power-up of code $&trial stopped at $&t_last s"
    end
    meas tran sense_v avg v(xdut.sense) from=$&t_from to=$&t_settle_s
    meas tran vref_v avg v(xdut.vref) from=$&t_from to=$&t_settle_s
    meas tran rext_v avg v(rext) from=$&t_from to=$&t_settle_s
    meas tran vcmp_v avg v(xdut.vcmp) from=$&t_from to=$&t_settle_s
    meas tran iout_a avg i(vout) from=$&t_from to=$&t_settle_s
    let sense_mv = (sense_v - vref_v) * 1e3
    let rext_mv = (rext_v - vcmp_v) * 1e3
    let iout_ua = iout_a * 1e6
    echo "sense_b{$bit}_{$state}_mv = $&sense_mv"
    echo "iout_b{$bit}_{$state}_ua = $&iout_ua"
    if $enable eq 1
      echo "rext_b{$bit}_on_mv = $&rext_mv"
      echo "rext_b{$bit}_on_v = $&rext_v"
    end
  end
end
.endc
.end
