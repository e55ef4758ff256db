* trewur receiver top level, schematic only

.subckt receiver rfin iref test_en inject dout vdd vss

* rf front end
xmatch rfin rfg vbg vss match
xdet rfg vbg outp outn vdd vss detector

* baseband chain
xa1 outp outn op1 on1 vbn1 vbr vdd vss amplifier1
xa2 op1 on1 op2 on2 vbn2 vbr vdd vss amplifier2
xcmp op2 on2 dout vbc vdd vss comparator

* bias tree and test injector
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi vdd vss bias
xinj test_en inject outp vbi vdd vss injector

* estimated wire loads
* rfg is kept short beside the spiral; the others are routes of 50 to 150 um at about 0.1 fF/um
xw_rfg rfg vss cparasitic c=3f
xw_outp outp vss cparasitic c=10f
xw_outn outn vss cparasitic c=8f
xw_op1 op1 vss cparasitic c=8f
xw_on1 on1 vss cparasitic c=8f
xw_op2 op2 vss cparasitic c=8f
xw_on2 on2 vss cparasitic c=8f
xw_dout dout vss cparasitic c=15f
xw_vbg vbg vss cparasitic c=15f
xw_vbn1 vbn1 vss cparasitic c=10f
xw_vbn2 vbn2 vss cparasitic c=10f
xw_vbr vbr vss cparasitic c=15f
xw_vbc vbc vss cparasitic c=10f
xw_vbi vbi vss cparasitic c=10f
.ends receiver
