blocks limit: output limit of each stage in the rf direction, from a ramp at the detector output far past it

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf port terminated in 50 ohm through the pad, as in the receive bench
vgen gen 0 dc 0 ac 0
rport gen pad 50
xpad pad bondpad
xcpad pad 0 cparasitic c=50f

* logic pins low through kit buffers
vten ten_drive 0 0
xbten test_en ten_drive vdd 0 sg13g2_buf_1
vinj inj_drive 0 0
xbinj inject inj_drive vdd 0 sg13g2_buf_1

* the receiver's blocks as cells/receiver.spice joins them
xmatch pad rfg vbg 0 match
xl rfg vbg 0 spiral
xcore rfg vbg outp vbn1 vbn2 vbr vbc hold dout vdd 0 core
xbias iref test_en vbg vbn1 vbn2 vbr vbc vbi hold ready vdd 0 bias
xinj test_en inject outp vbi vdd 0 injector
xload dout_load dout vdd 0 sg13g2_buf_1

* wire loads outside the core, as in the receiver
xw_rfg rfg 0 cparasitic c=3f
xw_outp outp 0 cparasitic c=10f
xw_dout dout 0 cparasitic c=15f
xw_vbg vbg 0 cparasitic c=15f
xw_vbn1 vbn1 0 cparasitic c=10f
xw_vbn2 vbn2 0 cparasitic c=10f
xw_vbr vbr 0 cparasitic c=15f
xw_vbc vbc 0 cparasitic c=10f
xw_vbi vbi 0 cparasitic c=10f
xw_hold hold 0 cparasitic c=10f

* current sunk from outp, as rf draws it: a ramp from zero to 32 times the -40 dbm step's current
* from 0.5 to 2.5 us. step_current is set by model/parameters.py
venv env 0 pwl(0 0 0.5u 0 2.5u 32)
bstep outp 0 i = step_current * v(env)

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xbias.timer)=1 v(hold)=0

.control
set wr_singlescale
set wr_vecnames
save v(env) v(xcore.op1) v(xcore.on1) v(xcore.op2) v(xcore.on2)
tran 1n 2.5u 0 2n
wrdata limit.dat v(env) v(xcore.op1) v(xcore.on1) v(xcore.op2) v(xcore.on2)
.endc

.end
