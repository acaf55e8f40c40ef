* PYRCAL top level: analog core with level shifters, and the calibration logic in d_cosim

.subckt pyrcal_analog vdda vddd vss iout rext
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ rep_en_in cmp_en_in strobe_in ready_out cmp_out

* bandgap loop
xbandgap vdda vss base c1 c2 vref vcmp ptat bandgap
xerror_amp vdda vss c1 c2 vref nbias0 error_amp
xbias vdda vss ptat nbias0 nbias1 nbias2 nbias3 bias
xstartup vdda vss ptat c1 c2 vref base ready startup

* voltage to current
xvi_amp vdda vss vref sense gate nbias1 vi_amp
xmirror vdda gate sense iout rext rep_en rep_en_b nbias2 mirror
xsense_resistor sense vss trim0 trim1 trim2 trim3 trim4 trim5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 sense_resistor

* calibration comparator
xcomparator vdda vss rext vcmp cmp_en strobe cmp comparator

* logic to analog
xlu_trim0 vddd vdda vss trim_in0 trim0 trim_b0 level_up
xlu_trim1 vddd vdda vss trim_in1 trim1 trim_b1 level_up
xlu_trim2 vddd vdda vss trim_in2 trim2 trim_b2 level_up
xlu_trim3 vddd vdda vss trim_in3 trim3 trim_b3 level_up
xlu_trim4 vddd vdda vss trim_in4 trim4 trim_b4 level_up
xlu_trim5 vddd vdda vss trim_in5 trim5 trim_b5 level_up
xlu_rep_en vddd vdda vss rep_en_in rep_en rep_en_b level_up
xlu_cmp_en vddd vdda vss cmp_en_in cmp_en cmp_en_b level_up
xlu_strobe vddd vdda vss strobe_in strobe strobe_b level_up

* analog to logic
xld_ready vddd vdda vss ready ready_out ready_out_b level_down
xld_cmp vddd vdda vss cmp cmp_out cmp_out_b level_down

* wire load
cw_vref vref vss 20f
cw_vcmp vcmp vss 20f
cw_sense sense vss 30f
cw_gate gate vss 30f
cw_strobe strobe vss 10f
cw_cmp cmp vss 10f
.ends pyrcal_analog


* The calibration logic runs as compiled Icarus Verilog in d_cosim. Its pins
* are driven by sg13g2_stdcell buffers on VDDD, so the level shifters see the
* edges and drive of a real cell rather than those of the bridge.
.subckt pyrcal vdda vddd vss iout rext clk rst_n done trim0 trim1 trim2 trim3 trim4 trim5

xanalog vdda vddd vss iout rext trim0 trim1 trim2 trim3 trim4 trim5
+ rep_en cmp_en strobe ready cmp pyrcal_analog

* logic
aread [clk rst_n ready cmp] [d_clk d_rst_n d_ready d_cmp] pyrcal_read
alogic [d_clk d_rst_n d_ready d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rep_en d_cmp_en d_strobe d_done] pyrcal_logic
adrive [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rep_en d_cmp_en d_strobe d_done]
+ [l_trim5 l_trim4 l_trim3 l_trim2 l_trim1 l_trim0 l_rep_en l_cmp_en l_strobe l_done] pyrcal_drive

* output cells
xbuf_trim0 trim0 l_trim0 vddd vss sg13g2_buf_1
xbuf_trim1 trim1 l_trim1 vddd vss sg13g2_buf_1
xbuf_trim2 trim2 l_trim2 vddd vss sg13g2_buf_1
xbuf_trim3 trim3 l_trim3 vddd vss sg13g2_buf_1
xbuf_trim4 trim4 l_trim4 vddd vss sg13g2_buf_1
xbuf_trim5 trim5 l_trim5 vddd vss sg13g2_buf_1
xbuf_rep_en rep_en l_rep_en vddd vss sg13g2_buf_1
xbuf_cmp_en cmp_en l_cmp_en vddd vss sg13g2_buf_1
xbuf_strobe strobe l_strobe vddd vss sg13g2_buf_1
xbuf_done done l_done vddd vss sg13g2_buf_1

* The bridge thresholds follow VDDD at each corner.
.model pyrcal_read adc_bridge in_low={0.4*vddd} in_high={0.6*vddd}
* The logic's outputs reach the buffers with 1 ns edges, which the
* sg13g2_buf_1 cells sharpen.
.model pyrcal_drive dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model pyrcal_logic d_cosim simulation="ivlng" sim_args=["pyrcal_cal.vvp"]
.ends pyrcal
