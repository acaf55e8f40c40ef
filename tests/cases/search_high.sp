Trim search on a falling stand-in that stays above VCMP
* expect code 63 0
.param v_start=1.6
.include search_fixture.inc
.control
set num_threads=1
.include ../../bench/trim_search.inc
echo "code = $&code"
.endc
.end
