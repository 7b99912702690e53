* Stand-in block that holds 10 uA in the op and none in the transient, for the startup tests
.subckt volinv_betaref VDD VDD_START VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
vstate state VSS dc 1 pwl(0 0 60u 0)
gout IOUT VSS state VSS 10u
rstart VDD_START VSS 1G
.ends
