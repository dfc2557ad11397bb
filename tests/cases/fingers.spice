* three fingers of one device, one drawn with drain and source exchanged, and its neighbours
.subckt pair D1 D2 G VDD VSS
X0 D1 G S VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.5u pre_layout=0
X1 S G D1 VSS sg13_lv_nmos ad=3p pd=12u as=1.5p ps=6u w=5u l=0.5u pre_layout=0
X2 D1 G S VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.5u pre_layout=0
X3 D2 G S VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=1u pre_layout=0
X4 D2 G S VSS sg13_lv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=1u pre_layout=0
X5 D2 G S VDD sg13_lv_pmos ad=1p pd=5u as=2p ps=10u w=5u l=0.5u pre_layout=0
X6 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=5u as=0 ps=0 w=5u l=0.5u pre_layout=0
X7 D1 D2 VSS rppd l=48.63u w=0.5u
X8 D1 S cap_cmim l=20.4u w=20.4u
C0 D1 G 1.5e-15
Rfloat0 S 0 1e15
.ends pair
