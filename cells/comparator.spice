* continuous-time comparator with hysteresis and a built-in offset

.subckt comparator inp inn dout vbn vdd vss

* tail, three times the vbc diode, 1 uA, since its drain sits higher
xmt cs vbn vss vss sg13_lv_nmos w=15u l=4u ng=3

* input pair
* inn is 3 times wider, so in weak inversion inp must sit about nVt ln(3) above inn to balance
xm1 da inp cs vss sg13_lv_nmos w=3u l=2u ng=1
xm2 db inn cs vss sg13_lv_nmos w=9u l=2u ng=3

* diode and cross-coupled loads
* cross-coupled 1.4 times the diodes for about 14 mV of hysteresis
xm3 da da vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm4 da db vdd vdd sg13_lv_pmos w=2.8u l=2u ng=1
xm5 db da vdd vdd sg13_lv_pmos w=2.8u l=2u ng=1
xm6 db db vdd vdd sg13_lv_pmos w=2u l=2u ng=1

* push-pull output
xm7 dout da vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm8 dc db vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xm9 dc dc vss vss sg13_lv_nmos w=2u l=2u ng=1
xm10 dout dc vss vss sg13_lv_nmos w=2u l=2u ng=1
.ends comparator
