blocks ready: delay of ready after a 10 us power-up with the bench current present

* supply and bench current ramped together from zero over 10 us
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 1n 0 10u 1u)
riref vdd iref 100meg
* pin capacitance of the bench current, as in the startup bench
xciref iref 0 cparasitic c=100f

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

* positive once ready has risen through half the supply after the ramp, to end the run there;
* during the ramp ready follows the supply part of the way
breadiness readiness 0 v = v(ready) - 0.5 * v(vdd) - u(10u - time)

* the run starts from zero with uic, so the hold sees a real power-up;
* trtol=1 as in the startup bench
.option trtol=1
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready) v(readiness)
stop when v(readiness) > 0
tran 200n 1.5m 0 1u uic
wrdata ready.dat v(vdd) v(ready)
.endc

.end
