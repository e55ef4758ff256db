* drawn part of the l-match into the detector gate, with the spiral instanced beside it

.subckt match rfin rfg vbg vss

* series capacitor
xcs rfin rfg cap_cmim w=15u l=15u

* shunt trim at rfg, about 140 fF
* a pmos held in accumulation, because a mim here would move with the series capacitor
xmtrim vss rfg vss vss sg13_lv_pmos w=43.2u l=1u ng=4

* bypass of vbg, 4 x 5.4 pf
xcb1 vbg vss cap_cmim w=60u l=60u
xcb2 vbg vss cap_cmim w=60u l=60u
xcb3 vbg vss cap_cmim w=60u l=60u
xcb4 vbg vss cap_cmim w=60u l=60u
.ends match
