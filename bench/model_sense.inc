* Sense resistor at every code at the corner's temperature, and at code 32
* from -40 to 85 C

.include trim_fixture.inc

.control
set num_threads=1
op
let vdd_op = v(vdda)
setplot const
let vddval = op1.vdd_op
let bit = 0
let level = 0
let level_b = 0
let k = 0
let rs_at = 0

let code = 0
while code < 64
  let k = 0
  while k < 6
    let const.bit = floor(code / 2^k) - 2 * floor(code / 2^(k + 1))
    let const.level = bit * vddval
    let const.level_b = (1 - bit) * vddval
    alter vt$&k dc = $&level
    alter vtb$&k dc = $&level_b
    let const.k = k + 1
  end
  op
  let const.rs_at = 1.2 / (-i(vtop))
  setplot const
  echo "rs_$&code = $&rs_at"
  let const.code = code + 1
end

* code 32 over temperature
alter vt5 dc = $&vddval
alter vtb5 dc = 0
let k = 0
while k < 5
  alter vt$&k dc = 0
  alter vtb$&k dc = $&vddval
  let k = k + 1
end
foreach t -40 27 85
  option temp = $t
  op
  let rs_at = 1.2 / (-i(vtop))
  echo "rs32_$t = $&rs_at"
end
.endc
