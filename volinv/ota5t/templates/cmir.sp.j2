{% set title = "cmir bench" %}{% include "bench_top.sp.j2" %}

* OTA at the input common mode, closed at DC only through lfeed and cfeed, into the load
xdut vdd_ota 0 inp inn out ibias {{ cell }}
vinp inp 0 dc {{ vcm }} ac 1
lfeed out inn 1e12
cfeed inn 0 1e12
cload out 0 {{ cl }}

.control
set num_threads=1
.include trim_search.inc

* gain at {{ probe_hz }} Hz, which is GBW over that frequency, at the input common mode
ac lin 1 {{ probe_hz }} {{ probe_hz }}
let gain_mid = vdb(out)
set mid_gain = "$&gain_mid"
let edge_gain = gain_mid - {{ drop_db }}
set edge_gain = "$&edge_gain"
{% for side, walk in (("high", walk_up), ("low", walk_down)) %}

* walk {{ "up" if side == "high" else "down" }} to where the gain has fallen {{ drop_db }} dB, and interpolate
set last_vcm = {{ vcm }}
set last_gain = $mid_gain
foreach vcm {{ walk }}
  alter vinp dc = $vcm
  ac lin 1 {{ probe_hz }} {{ probe_hz }}
  let gain_now = vdb(out)
  if gain_now < $edge_gain
    let edge = $last_vcm + ($vcm - $last_vcm) * ($last_gain - $edge_gain) / ($last_gain - gain_now)
    set cmir_{{ side }} = "$&edge"
    break
  end
  set last_vcm = $vcm
  set last_gain = "$&gain_now"
end
{%- endfor %}

let cmir_high_v = $cmir_high
let cmir_low_v = $cmir_low
print cmir_low_v cmir_high_v
.endc
.end
