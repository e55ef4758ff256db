* bias tree fed by the 1 uA bench current

.subckt bias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd vss

* reference diode
* two units at 1.25 uA, iref plus 0.25 uA fed back from the pmos mirror
* the gate is closed through a small resistor only because vbg and iref are separate ports;
* it carries no dc current and keeps the loop with the vbg bypass overdamped
xmref iref vbg vss vss sg13_lv_nmos w=10u l=1u ng=2
xrref iref vbg vss rppd w=0.5u l=1u b=0

* pmos mirror, about 0.19 uA per um at l=2u
* two stacked units, so the lower one sees almost no drain voltage and its current
* follows the reference diode at every corner
xmsink pb vbg sink vss sg13_lv_nmos w=5u l=1u ng=1
xmsink2 sink vbg vss vss sg13_lv_nmos w=5u l=1u ng=1
xmpb pb pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1
xmpref iref pb vdd vdd sg13_lv_pmos w=1.3u l=2u ng=1

* vbn1, one unit at 0.375 uA is four units at 1.5 uA
* the vbr branch current returns through this diode, so the pmos gives the rest
xmp1 vbn1 pb vdd vdd sg13_lv_pmos w=1.9u l=2u ng=1
xmn1 vbn1 vbn1 vss vss sg13_lv_nmos w=5u l=1u ng=1

* vbn2, one unit at 0.25 uA is four units at 1.0 uA
xmp2 vbn2 pb vdd vdd sg13_lv_pmos w=1.3u l=2u ng=1
xmn2 vbn2 vbn2 vss vss sg13_lv_nmos w=5u l=1u ng=1

* vbc, 0.25 uA in a long diode, half of the comparator tail
* l=4u keeps the tail current from following its drain voltage
xmpc vbc pb vdd vdd sg13_lv_pmos w=1.3u l=2u ng=1
xmnc vbc vbc vss vss sg13_lv_nmos w=5u l=4u ng=1

* vbr, gate of the amplifier nmos gate resistors
* a wide replica at about 14 nA sits on vbn1, so the resistors see a fixed
* fraction of its conductance, about Vt/I at every corner
xmpr vbr pb vdd vdd sg13_lv_pmos w=1u l=30u ng=1
xmnr vbr vbr vbn1 vss sg13_lv_nmos w=40u l=1u ng=8

* vbi, one unit at 0.25 uA in test mode only
xmnot ten_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpot ten_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpi vbi_src pb vdd vdd sg13_lv_pmos w=1.3u l=2u ng=1
xmsw vbi ten_b vbi_src vdd sg13_lv_pmos w=2u l=0.5u ng=1
xmni vbi vbi vss vss sg13_lv_nmos w=5u l=1u ng=1
xmoff vbi ten_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* start-up hold
* supply level, about 0.95 V
* xmgc runs long and narrow at a high current density, near the point where its vsg moves
* least with temperature, and so sets most of the level. With y at 0.7 V and a short xmgc
* the level spread from 0.87 to 1.09 V at ss_cold over 30 seeds, which held some parts at 1.08 V
xmly y pb vdd vdd sg13_lv_pmos w=6u l=8u ng=1
xrly y vss vss rppd w=0.5u l=200u b=9

* good is high only with tree current and the supply above the level
* without tree current xmgt is off and the leakage of xmgl pulls good low
xmgt gt pb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1
xmgc good y gt vdd sg13_lv_pmos w=0.3u l=120u ng=1
xmgs good vbn2 vss vss sg13_lv_nmos w=0.5u l=4u ng=1
xmgl good vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmbp bad good vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
xmbn bad good vss vss sg13_lv_nmos w=0.15u l=1u ng=1

* timer, a few nA from the tree into the mim capacitor, cleared while bad is high
* no latch on the timer, since its snap stalled ngspice at release
xmtc timer pb vdd vdd sg13_lv_pmos w=0.3u l=45u ng=1
xmtd timer bad tdis vss sg13_lv_nmos w=0.15u l=2u ng=1
xmtd2 tdis bad vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xct timer vss cap_cmim w=45u l=45u

* hold and ready
xmhp hold timer vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
xmhn hold timer vss vss sg13_lv_nmos w=0.15u l=2u ng=1
xmrp ready hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xmrn ready hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bias
