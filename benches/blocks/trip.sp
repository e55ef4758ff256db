blocks trip: static comparator trips and the idle level, from a slow triangle at the comparator input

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

* current sunk from outp, as rf draws it. The comparator input is to rise from 2 us at 0.5% of the
* -40 dbm step a microsecond up to 0.6 of it, then fall at the same rate until dout has fallen.
* A linear ramp through the two high-passes sags well below the trips at that rate, so the current
* adds the two integrals that the high-passes take away, with tau1 and tau2 from the stage corners.
* step_current, the current of the -40 dbm step, tau1 and tau2 are set by model/parameters.py.
.param rate=5e3 peak=0.6
.func swell(u) {max(u, 0) * (1 + max(u, 0) * ((1 / tau1 + 1 / tau2) / 2 + max(u, 0) / (6 * tau1 * tau2)))}
btri outp 0 i = step_current * rate * (swell(time - 2u) - 2 * swell(time - 2u - peak / rate))

* positive once dout has fallen after the peak, to end the run there
bfallen fallen 0 v = (0.5 * v(vdd) - v(dout)) * u(time - 2u - peak / rate) - 0.1

* operating point started from the state after power-up, timer charged and hold released
.nodeset v(xbias.timer)=1 v(hold)=0

.control
set wr_singlescale
set wr_vecnames
save v(xcore.op2) v(xcore.on2) v(dout) v(vdd) v(fallen)
stop when v(fallen) > 0
tran 100n 482u
wrdata trip.dat v(xcore.op2) v(xcore.on2) v(dout) v(vdd)
.endc

.end
