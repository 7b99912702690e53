.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/{{ cell }}.spice

* supply, start-up pin and trim pins
{%- if ramp %}
vsupply vdd 0 dc {vdd} pwl(0 0 {{ ramp }} {vdd})
{%- else %}
vsupply vdd 0 {vdd}
{%- endif %}
vstart vdd vdd_start 0
{%- if code_sweep %}
vcode code 0 0
{%- endif %}
{%- for bit in range(bits) %}
{%- if code_sweep %}
btrim{{ bit }} trim{{ bit }} 0 v = {vdd} * (floor(v(code) / {{ 2 ** bit }} + 1e-6) - 2 * floor(v(code) / {{ 2 ** (bit + 1) }} + 1e-6))
{%- elif fixed_code is not none %}
vtrim{{ bit }} trim{{ bit }} 0 {{ "{vdd}" if (fixed_code // 2 ** bit) % 2 else "0" }}
{%- elif ramp %}
vtrim{{ bit }} trim{{ bit }} {{ "code%d" % bit if quick_search else "0" }} dc 0 pwl(0 0 {{ ramp }} 0)
{%- else %}
vtrim{{ bit }} trim{{ bit }} {{ "code%d" % bit if quick_search else "0" }} 0
{%- endif %}
{%- endfor %}
{%- if quick_search %}

* code sources of the code search, at 0 V outside it
vcode code 0 0
{%- for bit in range(bits) %}
bcode{{ bit }} code{{ bit }} 0 v = {{ trim_vdd }} * (floor(v(code) / {{ 2 ** bit }} + 1e-6) - 2 * floor(v(code) / {{ 2 ** (bit + 1) }} + 1e-6))
{%- endfor %}
{%- endif %}

* block under test
xdut vdd vdd_start 0 iout {% for bit in range(bits) %}trim{{ bit }} {% endfor %}{{ cell }}

* OTA bias input as the load, Iout read through vout
xload nload nload vdd vdd {{ load.model }} w={{ load.w }}u l={{ load.l }}u ng={{ load.ng }} m=1
vout nload iout 0
{%- if fixed_code is none %}

* run temperature for the trim search
btemp tsense 0 v=temper
{%- endif %}
