blocks rf_step: detector step at -40 and -50 dbm through the match, and the comparator's delays

* supply and bench current
vdd vdd 0 {vdd}
iref vdd iref dc 1u
riref vdd iref 100meg

* rf generator, 50 ohm port and pad
* 6.325 mV open circuit is 3.16 mV peak at the port, -40 dBm into 50 ohm; -50 dBm (0.3162 of the
* amplitude) from 50 ns to 0.4 us, then a -40 dBm burst from 0.75 us to 1.26 us. The small step comes
* first because the chain's slow fall after the large one would still be on it 0.4 us later
venv env 0 pwl(0 0 50n 0 60n 0.3162278 0.4u 0.3162278 0.41u 0 0.75u 0 0.76u 1 1.26u 1 1.27u 0 2u 0)
bgen gen 0 v = 6.325m * v(env) * sin(6.283185307 * 2.45e9 * time)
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

* trapezoidal integration for the rf as in the receive bench, with no maximum step below the 1 ns
* of tran, so the steps stay near 25 ps under the carrier and grow once it is off
.control
set wr_singlescale
set wr_vecnames
save v(env) v(outp) v(xcore.outn) v(xcore.op1) v(xcore.on1) v(xcore.op2) v(xcore.on2) v(dout) v(vdd)
option method=trap reltol=2e-4
tran 1n 2u
wrdata rf_step.dat v(env) v(outp) v(xcore.outn) v(xcore.op1) v(xcore.on1) v(xcore.op2) v(xcore.on2) v(dout) v(vdd)
.endc

.end
