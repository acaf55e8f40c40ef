* VDDA to VDDD level shifter

.subckt level_down vddd vdda vss in out out_b

* complement on VDDA
xinvp in_b in vdda vdda sg13_hv_pmos w=1u l=0.5u
xinvn in_b in vss vss sg13_hv_nmos w=0.5u l=0.6u

* pull-downs with full VDDA gate drive
xdown_a node_a in vss vss sg13_hv_nmos w=1u l=0.6u
xdown_b node_b in_b vss vss sg13_hv_nmos w=1u l=0.6u

* cross-coupled loads on VDDD
* Thin-oxide gates here only ever see node_a and node_b, which stay within VDDD.
xload_a node_a node_b vddd vddd sg13_lv_pmos w=0.3u l=0.3u
xload_b node_b node_a vddd vddd sg13_lv_pmos w=0.3u l=0.3u

* output buffers on VDDD
xbufp_a out node_a vddd vddd sg13_lv_pmos w=1u l=0.13u
xbufn_a out node_a vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufp_b out_b node_b vddd vddd sg13_lv_pmos w=1u l=0.13u
xbufn_b out_b node_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load
cwire_a node_a vss 2f
cwire_b node_b vss 2f
cwire_out out vss 5f
cwire_outb out_b vss 5f

.ends level_down
