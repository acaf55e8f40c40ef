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
# oxide into RS, so each line reaches its gate through rhigh with a MOS
# capacitor to VSS. The diode across the PMOS filter turns its gate off fast,
# and a switch of the same size, on while the bit is set, pulls the NMOS gate
# fully to trim_b, since a gate left to fall its last 0.8 V through the filter
# couples into RS through its overlap until after the strobe.
set filter_r "w=0.5u l=85u"
set filter_c "w=20u l=15u ng=2"
set diode "w=1u l=0.6u"

# NMOS gate filter, 250 kohm with 2.6 pF: twice the capacitance of the PMOS
# side, since the faster V-to-I loop passes most of the ripple that an on
# NMOS couples into RS at 1 MHz
set filter_c_n "w=40u l=15u ng=4"

# PMOS gate resistor, about 90 kohm in the same length. The gate of a set
# bit rises its last volt through this filter and couples into the section
# node through the accumulated channel, so the tail must be over before the
# strobe.
set filter_r_p "w=1.25u l=85u"

# Bypass of the NMOS filter when a bit is cleared: the switch joins the line
# to the gate until its own gate, fed through a filter_r resistor, has risen
# (about 50 ns), so the trim gate is fully on long before the strobe and
# the filter only has the supply ripple to hold off.
set bypass_switch "w=8u l=0.5u"
set bypass_c "w=8u l=8u"
