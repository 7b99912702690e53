* Stand-in block whose Iout is a known function of the trim code, for the search tests
.subckt volinv_betaref VDD VDD_START VSS IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
bcode code VSS v = floor(v(TRIM0)/v(VDD) + 2*v(TRIM1)/v(VDD) + 4*v(TRIM2)/v(VDD) + 8*v(TRIM3)/v(VDD) + 16*v(TRIM4)/v(VDD) + 0.5)
bout IOUT VSS i = {table}
rstart VDD_START VSS 1G
.ends
