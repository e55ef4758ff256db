blocks compare_step: the whole receiver stepped from rest to -45, -40 and -35 dbm, for the model bench to compare, never for a parameter

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad, a power edge at 50 ns
* the open-circuit amplitude is set before each run: 6.325 mV is 3.16 mV peak at the port, -40 dBm
venv env 0 pwl(0 0 50n 0 60n 1)
vemf emf 0 dc 6.325m
bgen gen 0 v = v(emf) * v(env) * sin(6.283185307 * 2.45e9 * time)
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

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xbias.timer)=1 v(hold)=0

* one run from rest at each power, with trapezoidal integration for the rf as in the receive bench
.control
set wr_singlescale
set wr_vecnames
save v(env) v(xcore.op2) v(xcore.on2)
option method=trap reltol=2e-4

alter vemf dc = 3.5568m
tran 1n 0.55u
wrdata compare_45dbm.dat v(env) v(xcore.op2) v(xcore.on2)

alter vemf dc = 6.325m
tran 1n 0.55u
wrdata compare_40dbm.dat v(env) v(xcore.op2) v(xcore.on2)

alter vemf dc = 11.247m
tran 1n 0.55u
wrdata compare_35dbm.dat v(env) v(xcore.op2) v(xcore.on2)
.endc

.end
