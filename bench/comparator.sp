PYRCAL comparator with its level shifters, +-0.5 mV decisions at the sampling clock

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vsense vdda vdda_cmp 0

* logic side drivers, 200 ohm and 0.5 ns edges
* Each bit of the search is 64 clocks of 31.25 ns. The strobe is high for
* clocks 58 and 59, and the result is sampled two clocks after it falls.
vstrobe strobe_src 0 pulse(0 {vddd} 4.0125u 0.5n 0.5n 62n 2u 5)
rstrobe strobe_src strobe_in 200
venable enable_src 0 pwl(0 0 100n 0 101n {vddd} 12.2u {vddd} 12.201u 0)
renable enable_src enable_in 200

* level shifters into the comparator
xup_strobe vddd vdda 0 strobe_in clk clk_b level_up
xup_enable vddd vdda 0 enable_in en en_b level_up

* REXT node: replica current into 120 kohm and 2 pF of pad, as its Thevenin source
* Turning the comparator on kicks this node by about 0.1 V through the input
* gates, so the first strobe comes 4 us after en. The decisions alternate
* -, +, -, +, - so a stuck latch fails.
vrext rext_src 0 pwl(0 1.1935 4.2u 1.1935 4.201u 1.1945
+ 6.2u 1.1945 6.201u 1.1935 8.2u 1.1935 8.201u 1.1945 10.2u 1.1945 10.201u 1.1935)
rrext rext_src rext 120k
crext rext 0 2p

* VCMP tap of the bandgap divider
vvcmp vcmp_src 0 1.194
rvcmp vcmp_src vcmp 30k
cvcmp vcmp 0 200f

xdut vdda_cmp 0 rext vcmp en clk result comparator

* result back to VDDD, stdcell input load
xdown vddd vdda 0 result cmp cmp_b level_down
ccmp cmp 0 5f

* trim line check: one level_up into the gate load of a trim transmission gate
vtrim trim_src 0 pwl(0 0 1u 0 1.0005u {vddd} 3u {vddd} 3.0005u 0)
rtrim trim_src trim_in 200
xup_trim vddd vdda 0 trim_in trim trim_b level_up
ctrim trim 0 20f
ctrim_b trim_b 0 20f

.csparam half_vddd = {vddd/2}
.csparam vdda_level = {vdd}

.control
set num_threads=1
save strobe_in cmp result vsense#branch trim trim_b
tran 0.5n 13.2u

* decisions
compose expect values 0 1 0 1 0
let errors = 0
let t_decide = 0
let k = 0
while k < 5
  let t_bit = 2.2u + k*2u
  let t_from = t_bit + 1.7u
  let t_strobe = 1
  meas tran t_strobe when v(strobe_in)=$&half_vddd rise=1 from=$&t_from
  let t_sample = t_strobe + 125n
  let v_sample = 0
  meas tran v_sample find v(cmp) at=$&t_sample
  let decision = 0
  if v_sample > half_vddd
    let decision = 1
  end
  if decision <> expect[k]
    let errors = errors + 1
  end
  if k > 0
    let t_out = 1
    let t_until = t_strobe + 125n
    meas tran t_out when v(cmp)=$&half_vddd cross=1 from=$&t_strobe to=$&t_until
    let t_delay = t_out - t_strobe
    if t_delay > t_decide
      let t_decide = t_delay
    end
  end
  let k = k + 1
end
let t_decide_ns = t_decide*1e9

* supply current on and off
let i_on = 0
let i_off = 0
meas tran i_on avg i(vsense) from=3u to=3.9u
meas tran i_off avg i(vsense) from=12.8u to=13.2u
let i_on_ua = i_on*1e6
let i_off_na = i_off*1e9

* trim line reaches its rails within 20 ns both ways
let lu_fail = 0
let v_high = 0
let v_low = 0
meas tran v_high find v(trim) at=1.0205u
meas tran v_low find v(trim_b) at=1.0205u
if v_high < 0.9*vdda_level
  let lu_fail = lu_fail + 1
end
if v_low > 0.1*vdda_level
  let lu_fail = lu_fail + 1
end
meas tran v_low find v(trim) at=3.0205u
meas tran v_high find v(trim_b) at=3.0205u
if v_high < 0.9*vdda_level
  let lu_fail = lu_fail + 1
end
if v_low > 0.1*vdda_level
  let lu_fail = lu_fail + 1
end

echo "errors = $&errors"
echo "t_decide_ns = $&t_decide_ns"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
echo "lu_fail = $&lu_fail"
.endc

.end
