* Stand-in block whose Iout steps to 10 uA in 0.2 us from rise, with level times 10 uA in the op
.subckt volinv_betaref VDD VDD_START VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 rise=19u level=1
vstate state VSS dc {level} pwl(0 0 {rise} 0 {rise + 0.2u} 1)
gout IOUT VSS state VSS 10u
rstart VDD_START VSS 1G
.ends
