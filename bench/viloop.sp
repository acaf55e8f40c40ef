* V-to-I loop: loop gain and phase margin, DC currents, compliance and line

Vdd vdda 0 {vdd}

* VREF as from the divider tap
Vref vref_src 0 1.2
Rref vref_src vref 20k
Cref vref 0 50f

* bias sinks standing in for the bias block
Ibias bias 0 2u
Rbias bias 0 1g
Icbias cbias 0 2u
Rcbias cbias 0 1g

Xamp vdda 0 vref sense_in gate bias vi_amp
Xmir vdda gate sense iout rext rep_en rep_en_b cbias mirror
Xrs sense 0 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sense_resistor

* loop break at the amplifier input, voltage and current injection
Vinj sense_in sense dc 0 ac 0
Iinj 0 sense_in dc 0 ac 0

* code 32 from the level shifters
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdda 1k
Rtb0 tb0 vdda 1k
Rtb1 tb1 vdda 1k
Rtb2 tb2 vdda 1k
Rtb3 tb3 vdda 1k
Rtb4 tb4 vdda 1k
Rtb5 tb5 0 1k

* replica on into the external resistor and its pad
Rena rep_en vdda 1k
Renb rep_en_b 0 1k
Roffa rep_en 0 1t
Roffb rep_en_b vdda 1t
Vrep rext rext_m 0
Rext rext_m 0 120k
Cext rext_m 0 2p

* output held at 1.5 V
Vout iout_src 0 1.5
Vimeas iout_src iout_m 0
Rout iout_m iout 100

.control
set num_threads=1
op
let i_out_ua = -i(vimeas)*1e6
let i_rep_ua = i(vrep)*1e6
let v_sense_v = v(sense)
let v_gate_v = v(vdda) - v(gate)
echo "i_out_ua = $&i_out_ua"
echo "i_rep_ua = $&i_rep_ua"
echo "v_sense_v = $&v_sense_v"
echo "vsg_gate_v = $&v_gate_v"
let vhigh = v(vdda) - 0.8
let inom = -i(vimeas)

* voltage injection, then current injection
alter @vinj[acmag] = 1
ac dec 20 10 1g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let tv = -ac1.v(sense)/ac1.v(sense_in)
let iy = i(vinj)
* the injected current splits between the amplifier input and the source
* through Vinj; the current return ratio is positive for negative feedback
let ti = iy/(1 - iy)
.include measure_loop.inc

* compliance, from 0.5 V to VDDA-0.8 V
dc vout 0.5 $&op1.vhigh 0.02
let iout = -i(vimeas)
let compliance_pct = (vecmax(iout) - vecmin(iout))/op1.inom*100
echo "compliance_pct = $&compliance_pct"

* line, VDDA from 3.0 to 3.6 V
dc vdd 3.0 3.6 0.6
let iline = -i(vimeas)
let line_pct_per_v = abs(iline[1] - iline[0])/op1.inom/0.6*100
echo "line_pct_per_v = $&line_pct_per_v"

* replica switched off
alter rena = 1t
alter renb = 1t
alter roffa = 1k
alter roffb = 1k
op
let i_rep_off_na = i(vrep)*1e9
let i_out_off_ua = -i(vimeas)*1e6
echo "i_rep_off_na = $&i_rep_off_na"
echo "i_out_off_ua = $&i_out_off_ua"
.endc
.end
