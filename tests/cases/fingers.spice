* fingers, a hand-written extraction for tests/test_merge_fingers.py
.subckt fingers in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.28u w=2u l=0.5u pre_layout=0
X3 out in vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X4 vdd in out vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X5 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X6 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X7 vss vss vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
C0 in out 1.5e-15
C1 out vss 2.25e-15
C2 in vdd 0.75e-15
.ends fingers
