** Hand-written schematic of a small block, for tests/test_pex.py
.subckt blk OUT IN VSS
XMM1 MID IN VSS VSS sg13_hv_nmos w=4.0u l=1.0u ng=2 m=1
XMM2 OUT MID VSS VSS sg13_hv_nmos w=2.0u l=1.0u ng=1 m=1
XRR_0 IN R_1 VSS rppd w=1.0u l=2.0u m=1 b=0
XRR_1 R_1 MID VSS rppd w=1.0u l=2.0u m=1 b=0
.ends
