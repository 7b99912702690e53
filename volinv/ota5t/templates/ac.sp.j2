{% set title = "ac bench" %}{% include "bench_top.sp.j2" %}

* OTA at the input common mode, closed at DC only through lfeed and cfeed, into the load
xdut vdd_ota 0 inp inn out ibias {{ cell }}
vinp inp 0 dc {{ vcm }} ac 1
lfeed out inn 1e12
cfeed inn 0 1e12
cload out 0 {{ cl }}

.control
set num_threads=1
.include trim_search.inc
op
let idd_ua = i(vota) * 1e6
let iref_ua = i(vout) * 1e6
print idd_ua iref_ua
ac dec {{ points }} {{ fstart }} {{ fstop }}

* open-loop gain and phase of v(out)/v(inp), the source being 1 V
let gain = db(v(out))
let phase = cph(v(out)) * 180 / pi
meas ac gain_low find gain at={{ fstart }}
meas ac gbw_hz when gain=0 fall=1
meas ac phase_gbw find phase at=gbw_hz
let pm_deg = real(180 + phase_gbw)
let gbw_mhz = real(gbw_hz) / 1e6

* mirror pole: 45 degrees of lag of v(N1)/v(INP) from its low-frequency phase
let mirror_phase = cph(v(xdut.n1)) * 180 / pi
let mirror_lag = mirror_phase[0] - mirror_phase
meas ac fp2_hz when mirror_lag=45 rise=1
let fp2_mhz = real(fp2_hz) / 1e6
let gain_db = real(gain_low)
print gain_db gbw_mhz pm_deg fp2_mhz
.endc
.end
