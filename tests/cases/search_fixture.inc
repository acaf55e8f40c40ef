* stand-in for the trim search: V(REXT) falls by 5 mV a code from a start
* voltage, VCMP is 1.194 V, and the code is read from the tie-off sources
.csparam vddd_v=1.2
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 1.2
vrep_en rep_en 0 dc 0
.subckt search_stand_in trim0 trim1 trim2 trim3 trim4 trim5 rep_en rext
bcode code 0 v = (v(trim0) > 0.6) + 2 * (v(trim1) > 0.6) + 4 * (v(trim2) > 0.6) + 8 * (v(trim3) > 0.6) + 16 * (v(trim4) > 0.6) + 32 * (v(trim5) > 0.6)
brext rext 0 v = (v(rep_en) > 0.6) * ({v_start} - 0.005 * v(code))
vcmp vcmp 0 dc 1.194
.ends
xdut trim0 trim1 trim2 trim3 trim4 trim5 rep_en rext search_stand_in
