* Calibration comparator: preamplifier, clocked latch, set-reset hold

.subckt comparator vdda vss inp inn en clk out

* enable gating
* The latch clock is gated with en, so a strobe with the comparator off neither
* fires the latch nor draws current.
xclkb_pa clk_b clk vdda vdda sg13_hv_pmos w=2u l=0.5u
xclkb_pb clk_b en vdda vdda sg13_hv_pmos w=2u l=0.5u
xclkb_na clk_b clk stack vss sg13_hv_nmos w=2u l=0.6u
xclkb_nb stack en vss vss sg13_hv_nmos w=2u l=0.6u

* bias reference
* The tail current is (VDDA - VSG) / rbias, and the load resistors are the same
* rppd, so the preamplifier output level does not move with the sheet resistance.
xbias_diode pbias pbias vdda vdda sg13_hv_pmos w=4u l=4u
xrbias pbias bias_low vss rppd w=0.5e-6 l=440e-6
xbias_switch bias_low en vss vss sg13_hv_nmos w=2u l=0.6u
xbias_off pbias en vdda vdda sg13_hv_pmos w=1u l=0.5u

* preamplifier tail, twice the reference
xtail_a tail pbias vdda vdda sg13_hv_pmos w=4u l=4u
xtail_b tail pbias vdda vdda sg13_hv_pmos w=4u l=4u

* input pair
* 100 um2 each for 2 mV of offset at 3 sigma, wide and short to stay in weak
* inversion for gain. Wells on the tail node, so there is no body effect.
xin_p pre_n inp tail tail sg13_hv_pmos w=100u l=1u ng=10
xin_n pre_p inn tail tail sg13_hv_pmos w=100u l=1u ng=10

* loads
xload_p pre_p vss vss rppd w=1e-6 l=385e-6
xload_n pre_n vss vss rppd w=1e-6 l=385e-6

* kickback filter
* The latch pair kicks its gates by about 0.2 V, signal dependent, when its
* tail switches on. About 150 fF on each output brings the differential kick
* well below the 6 to 8 mV that the preamplifier gives for 0.5 mV, and still
* settles in a few tens of ns.
xfilter_p pre_p vss cap_cmim w=10e-6 l=10e-6
xfilter_n pre_n vss cap_cmim w=10e-6 l=10e-6

* clocked latch
* PMOS input because the preamplifier outputs sit at 0.7 to 1 V. Both outputs
* reset low while clk_b is high.
xlatch_tail ltail clk_b vdda vdda sg13_hv_pmos w=4u l=0.5u ng=2
xlatch_in_p side_p pre_n ltail vdda sg13_hv_pmos w=4u l=0.5u ng=2
xlatch_in_n side_n pre_p ltail vdda sg13_hv_pmos w=4u l=0.5u ng=2
xcross_up_p set rst side_p vdda sg13_hv_pmos w=2u l=0.5u
xcross_up_n rst set side_n vdda sg13_hv_pmos w=2u l=0.5u
xcross_dn_p set rst vss vss sg13_hv_nmos w=1u l=0.6u
xcross_dn_n rst set vss vss sg13_hv_nmos w=1u l=0.6u
xreset_set set clk_b vss vss sg13_hv_nmos w=0.5u l=0.6u
xreset_rst rst clk_b vss vss sg13_hv_nmos w=0.5u l=0.6u
xreset_side_p side_p clk_b vss vss sg13_hv_nmos w=0.5u l=0.6u
xreset_side_n side_n clk_b vss vss sg13_hv_nmos w=0.5u l=0.6u

* latch output buffers
* Identical inverters in identical states load the latch, so the hold stage
* below, whose input capacitance depends on its state, adds no hysteresis.
xset_p set_b set vdda vdda sg13_hv_pmos w=1u l=0.5u
xset_n set_b set vss vss sg13_hv_nmos w=0.5u l=0.6u
xrst_p rst_b rst vdda vdda sg13_hv_pmos w=1u l=0.5u
xrst_n rst_b rst vss vss sg13_hv_nmos w=0.5u l=0.6u

* set-reset hold
* NAND pair on the inverted latch outputs. Both are high while the latch resets,
* so the decision holds until the next strobe.
xhold_pa q set_b vdda vdda sg13_hv_pmos w=1u l=0.5u
xhold_pb q q_b vdda vdda sg13_hv_pmos w=1u l=0.5u
xhold_na q set_b hold_mid vss sg13_hv_nmos w=1u l=0.6u
xhold_nb hold_mid q_b vss vss sg13_hv_nmos w=1u l=0.6u
xholdb_pa q_b rst_b vdda vdda sg13_hv_pmos w=1u l=0.5u
xholdb_pb q_b q vdda vdda sg13_hv_pmos w=1u l=0.5u
xholdb_na q_b rst_b holdb_mid vss sg13_hv_nmos w=1u l=0.6u
xholdb_nb holdb_mid q vss vss sg13_hv_nmos w=1u l=0.6u

* output buffer
xout_p out q_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xout_n out q_b vss vss sg13_hv_nmos w=1u l=0.6u

* wire load
cwire_pre_p pre_p vss 3f
cwire_pre_n pre_n vss 3f
cwire_set set vss 2f
cwire_rst rst vss 2f
cwire_clkb clk_b vss 5f
cwire_out out vss 5f

.ends comparator
