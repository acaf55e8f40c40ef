* sense resistor with its trim lines driven as from the level shifters, top at 1.2 V

Vdd vdda 0 {vdd}
Vtop top 0 1.2
Xdut top 0 t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sense_resistor

* trim lines, as from the level shifters
Vt0 dt0 0 0
Vt1 dt1 0 0
Vt2 dt2 0 0
Vt3 dt3 0 0
Vt4 dt4 0 0
Vt5 dt5 0 0
Vtb0 dtb0 0 0
Vtb1 dtb1 0 0
Vtb2 dtb2 0 0
Vtb3 dtb3 0 0
Vtb4 dtb4 0 0
Vtb5 dtb5 0 0
Rt0 dt0 t0 1k
Rt1 dt1 t1 1k
Rt2 dt2 t2 1k
Rt3 dt3 t3 1k
Rt4 dt4 t4 1k
Rt5 dt5 t5 1k
Rtb0 dtb0 tb0 1k
Rtb1 dtb1 tb1 1k
Rtb2 dtb2 tb2 1k
Rtb3 dtb3 tb3 1k
Rtb4 dtb4 tb4 1k
Rtb5 dtb5 tb5 1k
