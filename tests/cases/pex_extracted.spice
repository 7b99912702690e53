* Hand-written extraction of tests/cases/pex_schematic.spice in the form klayout-pex writes:
* MM1 in two fingers, a shorted dummy, numbered inner nets and a resistor body node
.SUBCKT blk OUT IN VSS
X$1 \$3 IN VSS VSS sg13_hv_nmos w=2e-06 l=1e-06 as=1e-12
+ ad=1e-12 ps=4e-06 pd=4e-06
X$2 VSS IN \$3 VSS sg13_hv_nmos w=2e-06 l=1e-06 as=1e-12 ad=1e-12 ps=4e-06 pd=4e-06
X$3 OUT \$3 VSS VSS sg13_hv_nmos w=2e-06 l=1e-06
X$4 VSS VSS VSS VSS sg13_hv_nmos w=1e-06 l=1e-06
X$5 \$7 IN VSS rppd w=1e-06 l=2e-06 ps=0 b=0 m=1
X$6 \$3 \$7 VSS rppd w=1e-06 l=2e-06 ps=0 b=0 m=1
Cext_1 \$3 VSS 2.5f
Cext_2 OUT \$3 0.5f
Cext_3 \$7 VSS 1f
Cext_4 body_9 VSS 0.25f
Cext_5 body_9 \$7 0.125f
.ENDS blk
