* fingers of two devices as Magic writes them, for the finger merge
.subckt pair vdd vss a b out
X0 out a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X1 vss a out vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X2 out a vss vss sg13_lv_nmos ad=0.1425p pd=1.13u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X3 out a vss vss sg13_lv_nmos ad=0.255p pd=2.18u as=0.1425p ps=1.13u w=0.75u l=0.13u pre_layout=0
X4 out b vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 out b vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 out b vdd vdd sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u pre_layout=0
X7 vdd vss cap_cmim w=5e-6 l=5e-6 m=1
Cw0 out vss 1.5e-15
.ends pair
