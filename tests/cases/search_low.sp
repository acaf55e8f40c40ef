Trim search on a falling stand-in that crosses VCMP between codes 5 and 6
* expect code 5 0
.param v_start=1.2215
.include search_fixture.inc
.control
set num_threads=1
set t_step = 1n
set t_settle = 10n
set t_max = 1n
.include ../../bench/trim_search.inc
echo "code = $&code"
.endc
.end
