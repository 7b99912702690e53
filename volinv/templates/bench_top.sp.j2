.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../netlist/{{ cell }}.spice

* supply, start-up pin and trim pins
vsupply vdd 0 {vdd}
vstart vdd vdd_start 0
{%- for bit in range(bits) %}
vtrim{{ bit }} trim{{ bit }} 0 0
{%- endfor %}

* block under test
xdut vdd vdd_start 0 iout {% for bit in range(bits) %}trim{{ bit }} {% endfor %}{{ cell }}

* OTA bias input as the load, Iout read through vout
xload nload nload vdd vdd {{ load.model }} w={{ load.w }}u l={{ load.l }}u ng={{ load.ng }} m=1
vout nload iout 0

* run temperature for the trim search
btemp tsense 0 v=temper
