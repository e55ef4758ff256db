* drawn core: detector, both baseband stages and the comparator

.include detector.spice
.include amplifier1.spice
.include amplifier2.spice
.include comparator.spice

.subckt core rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd vss
xdet rfg vbg outp outn vdd vss detector
xa1 outp outn op1 on1 vbn1 vbr hold vdd vss amplifier1
xa2 op1 on1 op2 on2 vbn2 vbr hold vdd vss amplifier2
xcmp op2 on2 dout vbc hold vdd vss comparator

* supply decoupling in the room above the detector and the comparator, top plates on vss
xcd1 vss vdd cap_cmim w=39u l=35u
xcd2 vss vdd cap_cmim w=42u l=39u
.ends core
