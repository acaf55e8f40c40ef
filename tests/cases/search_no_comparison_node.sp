Trim search on a circuit with no VCMP node
* expect error
.csparam vddd_v=1.2
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
vtrim4 trim4 0 dc 0
vtrim5 trim5 0 dc 1.2
vrep_en rep_en 0 dc 0
rext rext 0 1k
.control
set num_threads=1
set t_step = 1n
set t_settle = 10n
set t_max = 1n
.include ../../bench/trim_search.inc
echo "code = $&code"
.endc
.end
