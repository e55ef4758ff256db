* square-law envelope detector with replica

.subckt detector rfg vbg outp outn vdd vss

* input pair
* 8 units each against the 2-unit vbg diode; 40 um2 of gate keeps flicker inside the noise budget
* the drains sit 0.25 to 0.6 V above the diode, and barrier lowering at l=1u lifts each branch to about 7.3 uA at tt
xmsig outp rfg vss vss sg13_lv_nmos w=40u l=1u ng=8
xmrep outn vbg vss vss sg13_lv_nmos w=40u l=1u ng=8

* loads
* about 80 kohm
xrsig vdd outp vss rppd w=1u l=61u b=4
xrrep vdd outn vss rppd w=1u l=61u b=4

* rf filter at the drains
* 0.3 pF plus the amplifier1 input and wiring keeps the output pole above 2.5 MHz
xcsig outp vss cap_cmim w=14u l=14u
xcrep outn vss cap_cmim w=14u l=14u
.ends detector
