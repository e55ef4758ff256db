* The cells of bench noise_budget
.subckt match rfin rfg vbg vss
X0 vss rfg vss vss sg13_lv_pmos w=43.2u l=1u ng=4 ad=9.828p as=84.806p pd=55.82u ps=328u pre_layout=0
X5 rfin rfg cap_cmim l=15u w=15u
Cw2 rfg vss 1.24015e-14
.ends match

.subckt core rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd vss
X16 outn vbg vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u pre_layout=0
X23 outp rfg vss vss sg13_lv_nmos w=40u l=1u ng=8 ad=7.6p as=7.6p pd=43.04u ps=43.04u pre_layout=0
X27 vdd outn vss rppd l=61u w=1u b=4 ps=0.18u
X62 vdd outp vss rppd l=61u w=1u b=4 ps=0.18u
X43 vbn1 vbr xa1_rn_p3 vss sg13_lv_nmos w=1u l=18u ng=1 ad=0.34p as=0.34p pd=2.68u
+ ps=2.68u pre_layout=0
X17 vss xa1_gn_p xa1_cn_p vss sg13_lv_nmos w=20u l=1u ng=4 ad=5.3p as=3.8p pd=32.12u ps=21.52u pre_layout=0
X126 vbn1 hold xa1_gn_n vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.1005p as=0.1005p pd=1.34u ps=1.34u pre_layout=0
X19 xa1_gn_p outp cap_cmim l=5u w=5u
X1 xa2_rn_n2 vbr xa2_rn_n1 vss sg13_lv_nmos w=1u l=28u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
X76 xcmp_da op2 xcmp_sa vss sg13_lv_nmos w=6u l=2u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u pre_layout=0
X214 dout hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
Cw0 outp vss 1.2e-14
Rfloat0 net_8_30 0 1e15
.ends core

.subckt bias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd vss
X4 vbn1 vbn1 vss vss sg13_lv_nmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u pre_layout=0
.ends bias

.subckt spiral p1 p2 sub
ls p1 mid 6.937n
rs mid p2 9.6875 tc1=0.0038
.ends spiral
