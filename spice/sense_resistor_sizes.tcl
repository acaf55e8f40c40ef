# Sense resistor sizes, read by gen_sense_resistor.tcl and layout/sense_resistor.tcl

# LSB cell: two short rppd units, head-dominated so of negative TC, and
# one rsil in the ratio that cancels the first-order drift
set rppd_w 0.56u
set rppd_l 1u
set rsil_w 1u
set rsil_l 2.03u
set fixed_cells 68

# transmission gates, sized for under 85 ohm each at VDDA 3.0 V, ss and 85 C with res bcs
set nmos_size "w=54u l=0.45u ng=6"
set pmos_size "w=14u l=0.5u ng=2"

# rsil lengths (um, 1 um wide) that replace each gate's on-resistance
# when its section is inserted. From the trim testbench at tt, code 32.
set comp_l {4.64 4.64 4.64 4.64 4.64 3.55}

# gate line filters. A gate held at VDDA couples supply ripple through its
# oxide into RS, so each line reaches its gate through 250 kohm with 1.2 pF
# to VSS. The diode across the resistor turns the gate off fast.
set filter_r "w=0.5u l=85u"
set filter_c "w=20u l=15u ng=2"
set diode "w=1u l=0.6u"
