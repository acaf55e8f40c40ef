* pyrcal_analog with its logic pins tied off and no VDDD source, for the
* held-code benches

.include ../spice/pyrcal.sp

.csparam vdda_v={vdd}
.csparam vddd_v={vddd}

* VDDA comes from the bench, as vdda_source at node vdda_src
rdda vdda_src vdda 1
cdda vdda 0 100p

* tie-offs at the logic pins, reset code 100000, replica off
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc {vddd}
vrep_en rep_en 0 dc 0
vcmp_en cmp_en 0 dc 0
vstrobe strobe 0 dc 0
cready ready 0 5f
ccmp cmp 0 5f

* output, held by the bench as vout at node iout_src
rout iout_src iout 10
rext rext 0 120k
cpad rext 0 2p

xdut vdda vddd 0 iout rext trim0 trim1 trim2 trim3 trim4 trim5
+ rep_en cmp_en strobe ready cmp pyrcal_analog
