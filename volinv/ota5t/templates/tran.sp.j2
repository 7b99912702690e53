{% set title = "tran bench" %}{% include "bench_top.sp.j2" %}

* OTA as a follower, stepped by {{ step }} V about the input common mode, into the load
xdut vdd_ota 0 inp out out ibias {{ cell }}
vinp inp 0 dc {{ low }} pulse({{ low }} {{ high }} {{ rise_at }} {{ edge }} {{ edge }} {{ width }} {{ period }})
cload out 0 {{ cl }}

.control
set num_threads=1
.include trim_search.inc
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}

* levels before each edge, then the slope between 20 and 80 % of the step
meas tran v_low find v(out) at={{ before_rise }}
meas tran v_high find v(out) at={{ before_fall }}
meas tran v_end find v(out) at={{ tstop }}
let step_v = v_high - v_low
let up20 = v_low + 0.2 * step_v
let up80 = v_low + 0.8 * step_v
meas tran t_up20 when v(out)=up20 rise=1 from={{ rise_at }}
meas tran t_up80 when v(out)=up80 rise=1 from={{ rise_at }}
let down80 = v_end + 0.8 * (v_high - v_end)
let down20 = v_end + 0.2 * (v_high - v_end)
meas tran t_down80 when v(out)=down80 fall=1 from={{ fall_at }}
meas tran t_down20 when v(out)=down20 fall=1 from={{ fall_at }}
let slew_rise_v_per_us = 0.6 * step_v / (t_up80 - t_up20) / 1e6
let slew_fall_v_per_us = 0.6 * (v_high - v_end) / (t_down20 - t_down80) / 1e6

* settling: the last time the output is {{ settle_pct }} % of the step from where it ends
let rise_error = abs(v(out) - v_high) / step_v * 100
let fall_error = abs(v(out) - v_end) / step_v * 100
meas tran t_rise_settled when rise_error={{ settle_pct }} cross=last from={{ rise_at }} to={{ before_fall }}
meas tran t_fall_settled when fall_error={{ settle_pct }} cross=last from={{ fall_at }} to={{ tstop }}
let settle_rise_ns = (t_rise_settled - {{ rise_at }}) * 1e9
let settle_fall_ns = (t_fall_settled - {{ fall_at }}) * 1e9
print slew_rise_v_per_us slew_fall_v_per_us settle_rise_ns settle_fall_ns
.endc
.end
