# Copy of the draft record of volinv_ota5t that the case predict_ota5t_tt_27C.txt was made with; keep it with the case.

[block]
name = "volinv_ota5t"
ports = ["VDD", "VSS", "INP", "INN", "OUT", "IBIAS"]
ibias_a = 1e-05
vdd_v = 3.3

[input]
cl_f = 1e-12
slew_v_per_us = 20.0
if5 = 10.0
if4 = 10.0
l5_um = 2.0
vcm_v = 1.2
gbw_margin_pct = 10.0
gain_margin_db = 1.0
pm_margin_deg = 5.0

[sizing]
tail_units = 2

[[mos]]
name = "M6"
model = "sg13_hv_pmos"
w_um = 20.0
l_um = 2.0
ng = 1
units = 1
d = "IBIAS"
g = "IBIAS"
s = "VDD"
b = "VDD"

[[mos]]
name = "M5"
model = "sg13_hv_pmos"
w_um = 20.0
l_um = 2.0
ng = 1
units = 2
d = "TAIL"
g = "IBIAS"
s = "VDD"
b = "VDD"

[[mos]]
name = "M1"
model = "sg13_hv_pmos"
w_um = 30.0
l_um = 2.0
ng = 2
units = 1
d = "N1"
g = "INP"
s = "TAIL"
b = "TAIL"

[[mos]]
name = "M2"
model = "sg13_hv_pmos"
w_um = 30.0
l_um = 2.0
ng = 2
units = 1
d = "OUT"
g = "INN"
s = "TAIL"
b = "TAIL"

[[mos]]
name = "M3"
model = "sg13_hv_nmos"
w_um = 5.0
l_um = 2.0
ng = 1
units = 1
d = "N1"
g = "N1"
s = "VSS"
b = "VSS"

[[mos]]
name = "M4"
model = "sg13_hv_nmos"
w_um = 5.0
l_um = 2.0
ng = 1
units = 1
d = "OUT"
g = "N1"
s = "VSS"
b = "VSS"
