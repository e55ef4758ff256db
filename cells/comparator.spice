* continuous-time comparator with hysteresis and an offset that follows the step

.subckt comparator inp inn dout vbn hold vdd vss

* tail and tree share of the offset current
xmt cs vbn vss vss sg13_lv_nmos w=10u l=4u ng=1
xmx sb vbn vss vss sg13_lv_nmos w=5u l=4u ng=1

* gate-voltage share of the offset current
* xmf holds r at the gate voltage of xms, so xrr carries about 0.95 uA at tt that falls with
* temperature and at the fast corner as the detector step does
xmb pbias vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
xmpd pbias pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmpm d pbias vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xms d r vss vss sg13_lv_nmos w=1u l=4u ng=1
xmf sb d r vss sg13_lv_nmos w=2u l=1u ng=1
xrr r vss vss rppd w=0.5u l=77.5u b=4

* input pair, four units for a common-centroid row
xm1a da inp sa vss sg13_lv_nmos w=3u l=2u ng=1
xm1b da inp sa vss sg13_lv_nmos w=3u l=2u ng=1
xm2a db inn sb vss sg13_lv_nmos w=3u l=2u ng=1
xm2b db inn sb vss sg13_lv_nmos w=3u l=2u ng=1

* source resistors
* the offset current leaves through xrb only, so inp must sit its drop above inn to balance
xra sa cs vss rppd w=1u l=20.75u b=4
xrb sb cs vss rppd w=1u l=20.75u b=4

* diode and cross-coupled loads
* the side that is off rests near vdd and must fall about 0.2 V before the loop regenerates,
* so the pair runs at about 1 uA a side and the gates on da and db are kept small
xm3 da da vdd vdd sg13_lv_pmos w=2.8u l=1.4u ng=1
xm4 da db vdd vdd sg13_lv_pmos w=3.26u l=1.4u ng=1
xm5 db da vdd vdd sg13_lv_pmos w=3.26u l=1.4u ng=1
xm6 db db vdd vdd sg13_lv_pmos w=2.8u l=1.4u ng=1

* push-pull output
xm7 dout da pu vdd sg13_lv_pmos w=1u l=1u ng=1
xm8 dc db vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xm9 dc dc vss vss sg13_lv_nmos w=1u l=1u ng=1
xm10 dout dc vss vss sg13_lv_nmos w=1u l=1u ng=1

* dout held low while the start-up hold is asserted, since the loads decide at random as the supply rises
* a short series switch adds about a tenth to the pull-up's resistance when hold is low
xmph pu hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* as wide as xm10, whose drain wire it shares
xmpl dout hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator
