* sense resistor trim: gate share, steps over every code, temperature coefficient

.include trim_fixture.inc

* lone units for their temperature coefficients
Vunit unit 0 1
Xrppd unit unit_p 0 rppd w=0.56u l=1u
Vrppd unit_p 0 0
Xrsil unit unit_s 0 rsil w=1u l=2.03u
Vrsil unit_s 0 0

.control
set num_threads=1
op
let vdd_op = v(vdda)
setplot const
let vddval = op1.vdd_op
let bit = 0
let vt = 0
let vtb = 0
let k = 0
let lsb_nom = 1200
let rs = vector(64)
let vsec = vector(384)

* every code, keeping the voltage across each section
let code = 0
while code < 64
  let k = 0
  while k < 6
    let const.bit = floor(code/2^k) - 2*floor(code/2^(k+1))
    let const.vt = bit*vddval
    let const.vtb = (1-bit)*vddval
    alter vt$&k dc = $&vt
    alter vtb$&k dc = $&vtb
    let const.k = k + 1
  end
  op
  let const.rs[code] = 1.2/(-i(vtop))
  let const.vsec[6*code] = v(top) - v(xdut.s1)
  let const.vsec[6*code+1] = v(xdut.s1) - v(xdut.s2)
  let const.vsec[6*code+2] = v(xdut.s2) - v(xdut.s3)
  let const.vsec[6*code+3] = v(xdut.s3) - v(xdut.s4)
  let const.vsec[6*code+4] = v(xdut.s4) - v(xdut.s5)
  let const.vsec[6*code+5] = v(xdut.s5) - v(xdut.s6)
  let const.code = code + 1
end
setplot const

* steps against the mean step at this corner
let lsb_ohm = (rs[63] - rs[0])/63
let step = vector(63)
let code = 0
while code < 63
  let step[code] = (rs[code+1] - rs[code])/lsb_ohm
  let code = code + 1
end
let step_min_lsb = vecmin(step)
let step_max_lsb = vecmax(step)
let step_nom_min_lsb = vecmin(step)*lsb_ohm/lsb_nom
let step_nom_max_lsb = vecmax(step)*lsb_ohm/lsb_nom
let rs0_kohm = rs[0]/1e3
let rs32_kohm = rs[32]/1e3
let rs63_kohm = rs[63]/1e3
echo "rs0_kohm = $&rs0_kohm"
echo "rs32_kohm = $&rs32_kohm"
echo "rs63_kohm = $&rs63_kohm"
echo "lsb_ohm = $&lsb_ohm"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "step_nom_min_lsb = $&step_nom_min_lsb"
echo "step_nom_max_lsb = $&step_nom_max_lsb"

* RS at every code, for the datasheet curve
let code = 0
while code < 64
  let rs_kohm = rs[code] / 1e3
  if code < 10
    set label = "0$&code"
  else
    set label = "$&code"
  end
  echo "rs_code{$label}_kohm = $&rs_kohm"
  let code = code + 1
end

* gate on-resistance: section k bypassed against inserted, gates 0-4 at code 32
* and gate 5 at code 31, so that every gate sits near its calibrated bias
let ron = vector(6)
let k = 0
while k < 6
  let con = 32
  let coff = 63
  if k eq 5
    let con = 31
    let coff = 32
  end
  let rpar = vsec[6*con+k]*rs[con]/1.2
  let rsec = vsec[6*coff+k]*rs[coff]/1.2
  let ron[k] = 1/(1/rpar - 1/rsec)
  let r = ron[k]
  echo "ron_ohm_$&k = $&r"
  let k = k + 1
end
let gate_share_pct = mean(ron)*6/rs[32]*100
echo "gate_share_pct = $&gate_share_pct"

* code 32 over temperature, box method about 27 C
alter vt5 dc = $&vddval
alter vtb5 dc = 0
let k = 0
while k < 5
  alter vt$&k dc = 0
  alter vtb$&k dc = $&vddval
  let k = k + 1
end
dc temp -40 85 1
let r32 = 1.2/(-i(vtop))
let rp = 1/(-i(vrppd))
let rl = 1/(-i(vrsil))
let mid = 67
let tc_rs_ppm = (vecmax(r32) - vecmin(r32))/r32[mid]/125*1e6
let tc_rs_slope_ppm = (r32[125] - r32[0])/r32[mid]/125*1e6
let tc_rppd_unit_ppm = (rp[125] - rp[0])/rp[mid]/125*1e6
let tc_rsil_ppm = (rl[125] - rl[0])/rl[mid]/125*1e6
echo "tc_rs_ppm = $&tc_rs_ppm"
echo "tc_rs_slope_ppm = $&tc_rs_slope_ppm"
echo "tc_rppd_unit_ppm = $&tc_rppd_unit_ppm"
echo "tc_rsil_ppm = $&tc_rsil_ppm"
.endc
.end
