* run at tt, 1.2 V, 27 C
.option seed=1 method=gear reltol=1e-4 rshunt=1e15
.param vdd=1.2
.include cells.spice
.subckt receiver rfin iref test_en inject dout ready vdd vss
xmatch rfin rfg vbg vss match
xl rfg vbg vss spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd vss core
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd vss bias
xw_outp outp vss cparasitic c=10f
.ends receiver

vdd vdd 0 {vdd}
iref vdd iref dc 1u
vnoise port 0 dc 0 ac 1
rport port pad 50
xpad pad bondpad
xrx pad iref test_en inject dout ready vdd 0 receiver

.control
noise v(xrx.xcore.op2, xrx.xcore.on2) vnoise dec 20 10k 2meg 1
print onoise_total > noise.txt
print all > noise_devices.txt
.endc

.end
