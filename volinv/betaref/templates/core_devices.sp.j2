{%- for device in devices %}
{%- for unit in range(device.units) %}
x{{ device.name }}_{{ unit }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} {{ device.model }} w={{ device.w_um }}u l={{ device.l_um }}u ng={{ device.ng }} m=1
{%- endfor %}
{%- endfor %}
xload nload nload VDD VDD {{ load.model }} w={{ load.w }}u l={{ load.l }}u ng={{ load.ng }} m=1
vout nload IOUT 0
