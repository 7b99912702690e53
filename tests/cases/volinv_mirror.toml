# A two-device NMOS current mirror, a test case for the flow modules that no generator writes.
# It has no package under volinv/, so its pins and its prediction bench are described here.

[block]
name = "volinv_mirror"
ports = ["IIN", "IOUT", "VSS"]
ibias_a = 1e-05
vdd_v = 3.3

[pins]
IIN = "in"
IOUT = "out"
VSS = "inout"

[[mos]]
name = "MA"
model = "sg13_hv_nmos"
w_um = 4.0
l_um = 2.0
ng = 1
units = 1
d = "IIN"
g = "IIN"
s = "VSS"
b = "VSS"
ibias_ratio = 1.0

[[mos]]
name = "MB"
model = "sg13_hv_nmos"
w_um = 4.0
l_um = 2.0
ng = 1
units = 2
d = "IOUT"
g = "IIN"
s = "VSS"
b = "VSS"
ibias_ratio = 2.0

[[drive]]
port = "IIN"
amps = 1e-05

[[drive]]
port = "IOUT"
volts = 1.65

[[drive]]
port = "VSS"
volts = 0.0
