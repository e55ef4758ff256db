* trewur receiver top level, schematic only

.include core.spice

.subckt receiver rfin iref test_en inject dout ready vdd vss

* rf front end, the spiral beside the drawn match, and the drawn core
xmatch rfin rfg vbg vss match
xl rfg vbg vss spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd vss core

* bias tree and test injector
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd vss bias
xinj test_en inject outp vbi vdd vss injector

* estimated wire loads outside the core
* rfg is kept short beside the spiral; the others are routes of 50 to 150 um at about 0.1 fF/um
xw_rfg rfg vss cparasitic c=3f
xw_outp outp vss cparasitic c=10f
xw_dout dout vss cparasitic c=15f
xw_vbg vbg vss cparasitic c=15f
xw_vbn1 vbn1 vss cparasitic c=10f
xw_vbn2 vbn2 vss cparasitic c=10f
xw_vbr vbr vss cparasitic c=15f
xw_vbc vbc vss cparasitic c=10f
xw_vbi vbi vss cparasitic c=10f
xw_hold hold vss cparasitic c=10f
.ends receiver
