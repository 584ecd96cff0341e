* pair, extracted by Magic (written for the tests of merge_fingers.py)
.subckt pair in ref da db tail vss
Cw0 da db 1.2e-15
X0 tail in da tail sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
X1 da in tail tail sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.2u pre_layout=0
X2 tail ref db tail sg13_lv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.2u pre_layout=0
X3 tail tail tail tail sg13_lv_pmos ad=3.4p pd=20.68u as=0.9n ps=0.011 w=10u l=0.2u pre_layout=0
X4 db ref tail tail sg13_lv_pmos ad=0.5p pd=2u as=0 ps=0 w=10u l=0.2u pre_layout=0
X5 db ref tail tail sg13_lv_pmos ad=0.5p pd=2u as=0 ps=0 w=10u l=0.4u pre_layout=0
X6 da vss vss rppd l=19.2u w=20u b=0
.ends pair
