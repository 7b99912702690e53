{% set title = "op bench" %}{% include "bench_top.sp.j2" %}

* OTA as a follower at the input common mode
xdut vdd_ota 0 inp out out ibias {{ cell }}
vinp inp 0 {{ vcm }}

.control
set num_threads=1
.include trim_search.inc
op
let idd_ua = i(vota) * 1e6
let offset_mv = (v(out) - v(inp)) * 1e3
print idd_ua offset_mv
.endc
.end
